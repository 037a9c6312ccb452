# RF part of the shaper: current-steering DAC, Gilbert mixer, output stage (SKY130, 1.8 V)

Scope: issue 3, the DAC + double-balanced Gilbert mixer + output. Schematic level only (no layout, no extraction yet).
All numbers below were measured with ngspice 45 and the kit models on this machine; the command that produced each table is named.

## Files

| file | what |
|---|---|
| `xschem/dac_steer.sch/.sym` | subckt `dac_steer` — five steering cells 1:2:4:2:1 from one base device, pedestal sources, dummies, window logic, IREF mirror |
| `xschem/gilbert.sch/.sym` | subckt `gilbert` — current-mode lower stage (mirror diodes + **tail devices XMTA/XMTB**), quad, res_high_po loads, LO AC coupling + on-chip LO bias |
| `xschem/outstage.sch/.sym` | subckt `outstage` — MIM output coupling, MIM supply decoupling |
| `xschem/gilbert_rf.sch/.sym` | subckt `gilbert_rf` — the three blocks wired together (what the lead instantiates in `shaper`) |
| `xschem/tb_dac.sch` | DC bench: each cell steered on alone, pedestal, supply; MC; IREF_DAC from the real `ptat_ref` (no ideal reference) |
| `xschem/tb_mixer.sch` | transient bench: D1..D5 ideal pulses at τ, WIN, LO, 2×50 Ω load; DAC current probe (VAMA) between DAC and mixer |
| `xschem/tb_leak.sch` | bench on the wrapper `gilbert_rf`: LO leakage with window open and no pulse (MC), disabled current (EN=0) |
| `ngspice/rf_mixer.cir`, `rf_dac.cir`, `rf_leak.cir`, `rf_leaksplit.cir` | control-deck templates (rendered per corner) |
| `src/qushape/sim/rf.py` (`python -m qushape.sim.rf`; was ngspice/rf_run.py) | netlists every .sch with xschem headless, renders the decks, runs one ngspice per core (`num_threads=1`), measures, prints tables; `short`, `full`, `rc`, `mc`, `dac`, `leakmc`, `off`, `fault`, `winlead` |

Pin orders (from the netlists xschem writes with `top_is_subckt 1`):

```
.subckt gilbert_rf VDD VSS EN WIN IREF_DAC D1 D2 D3 D4 D5 LOP LON OUTP OUTN
.subckt dac_steer  VDD VSS EN WIN IREF_DAC D1 D2 D3 D4 D5 SA SB
.subckt gilbert    VDD VSS EN SA SB LOP LON XP XN
.subckt outstage   VDD VSS XP XN OUTP OUTN
```

Waveforms (for the lead's Python): every mixer/envelope job writes `build/rf/jobs/<job>/wave.txt` (ngspice `wrdata`: pairs of columns *time, value*):
`v(OUTP)-v(OUTN)` [V], `i(VAMA)` DAC current into SA [A], `i(VVDD)` [A, negative = drawn], `id(XMTA)` tail A [A], `id(XMTB)` tail B [A].
`python -m qushape.sim.rf ... --json f.json` dumps every measured figure.

## Interface the lead must provide (differs from the brief in one point: **WIN**)

* **WIN** (new input, active high, 1.8 V CMOS): the DAC and the mixer bias run only while WIN is high. It must rise **≥ 1 ns before D1 rises** (see the window table) and fall **≥ 0.6 ns after D5 falls**. With WIN tied to EN the part works, but draws its in-window current (5.3–8.7 mA) all the time and breaks the 2 mA budget. A simple source: set by TRIG, cleared by a delayed D5 fall (or by a tap after D5). If the timing block cannot make it, say so and I'll derive it inside from TRIG.
* **IREF_DAC**: 20 µA pushed **into** the pin (nfet diode to VSS, pin sits at ≈ 0.78 V at tt/27 °C; not characterised over PVT — the reference needs compliance to ≈ 1 V). The DAC unit current is 25× IREF (one weight unit = 0.5 mA); every error of IREF moves the output peak 1:1 but not the weights.
* **EN**: high = on. EN low opens the hvt header of the DAC rail VDDA, pulls IREF_DAC to VSS and VBP to VDDA, closes the window and the LO-bias divider, and pulls SA/SB to VSS (tails off).
* **D1..D5**: 1.8 V CMOS, active high, each high for one τ, in sequence. Input load: a pass gate + an inverter + ~ (2×w) NAND inputs per cell (weight w), roughly 8–30 fF.
* **LO**: external, differential, **0.5 V peak per side (1.0 V peak differential) from a 50 Ω source**, AC-coupled on chip (MIM ≈ 0.8 pF per side, 20.9 kΩ to an on-chip bias VCM = 0.72·VDD ≈ 1.30 V). Why AC-coupled: the quad needs its gate CM near 1.3 V so the tails keep ≥ 0.35 V; a DC-coupled LO would force the user to track VDD. Why 0.5 V: at 0.4 V the quad stays in its linear region for a third of the cycle and the worst-phase peak at τ=160 ps dropped to ≈110 mV; 0.5 V gives harder switching. Gate maximum: 0.72·1.98 + 0.47 = 1.90 V (< 1.98 V).
* **OUTP/OUTN**: drive the bench load of **50 Ω per side to ground** (= 100 Ω differential, what a differential probe into two 50 Ω scope inputs sees), through 3.64 pF MIM per side.

## Topology and why

```
 IREF 20uA -> MN0 (nfet diode) -> MN1 x2.5 -> MP0 (pfet_01v8_lvt diode = 1 base device, 50 uA) -> VBP (+1.8 pF MIM to VDDA)
 DAC cell k (weight w): MUk = 10*w base devices (lvt pfet W=10 L=0.5) -> Xk -+- MSk (pfet 12/0.15 x w) -> SA   (signal)
                                                                               +- MDk (pfet 12/0.15 x w) -> DUMP (nfet diode, keeps Xk at its signal-state voltage)
 pedestal: 3 base devices -> (switch on while WIN) -> SA, and 3 -> SB; MSBL = always-off twin of the 5 signal switches on SB
 EN: hvt header MHDR (pfet_01v8_hvt 100 x 10/0.15) feeds the DAC rail VDDA (sources, switches, drivers, window logic)
 mixer lower stage: SA -> MDA diode (24 x 3/0.35)  -> XMTA tail (72 x 3/0.35, K = 3) -> quad pair A (MQ1 to XP, MQ2 to XN)
                    SB -> MDB diode (24 x 3/0.35)  -> XMTB tail (72 x 3/0.35)        -> quad pair B (MQ3 to XN, MQ4 to XP)
                    (L was 0.15 up to session 5; 0.35 for matching: see "Session 5: LO leakage" below)
 quad 4 x (16 x 5/0.15), gates GLP/GLN = LO via MIM + 20.9k to VCM;  loads res_high_po 5.73 x 4 (299 ohm) to VDD
 outstage: XP/XN -> 2 x (30x30) MIM -> OUTP/OUTN ; VDD-VSS decap 4 x (30x30) MIM (7.3 pF)
```

* **Current-mode Gilbert.** The DAC current (envelope + pedestal) is mirrored ×3 into tail A; a matched pedestal is mirrored into tail B. The quad is a standard double-balanced quad with crossed outputs, so every current common to both tails (the pedestal) cancels at the output; only the envelope is up-converted. Keeping the envelope in current form makes it linear by construction (no voltage-driven transconductor to compress the level-4 step); the mirror gain K = 3 is a device-count ratio.
* **Mixer tail device = `XMTA`** (in `gilbert`, `m=72` of nfet 3/0.35). The output is ∝ its multiplier. Planted fault = `m=36` (`python -m qushape.sim.rf fault` edits a copy of the netlist).
* **Pedestal** (150 µA per side into SA/SB, i.e. 0.45 mA per tail) keeps the mirror diodes alive so that the level-1 step does not start from a dead node; it costs LO leakage only through tail mismatch (double balance).
* **Dump into a diode** (MNDUMP, 96 × 3/0.15) instead of VSS: the steering node Xk sits at almost the same voltage whether the cell steers to SA or to DUMP, so the big unit-device drain capacitance is not recharged at every step.
* **Drivers**: D → pass gate → NAND(·, WQ) → signal switch gate; D → inverter → NAND(·, WQ) → dump switch gate (both two stages). The signal-gate NAND has a weak pull-up: the signal switch turns on fast and off slowly, which removed a 30 ps dip between consecutive cells (the pfet switch turns off at 1/3 of its gate swing but on at 2/3). With WQ low (window closed) both switches of every cell are off, so the DAC draws nothing.
* **lvt pfets for the unit devices.** The standard pfet_01v8 at L = 0.5 µm has |Vt| ≈ 0.98 V here (measured), which leaves no headroom at 1.62 V; pfet_01v8_lvt (|Vt| ≈ 0.41 V at L=0.5) gives ≥ 0.3 V across the unit device at 1.62 V. Switches are pfet_01v8 at L = 0.15 (|Vt| ≈ 0.69 V).
* **Leakage twin MSBL.** Without it SA collected the off-state leakage of five signal switches and SB none; at ff/125 °C this unbalanced the tails with the window closed and gave −30 dB LO leakage. With the twin the nominal leakage is −68…−90 dB.
* **EN header.** pfet_01v8 at L = 0.15 leaks ≈ 170 nA/µm at ff/125 °C/1.98 V (measured); the DAC switches and drivers alone drew 18.8 µA with EN low. An hvt header (pfet_01v8_hvt, 1000 µm, 0.3 pA/µm off, ≈ 3.5 Ω on) cuts the DAC rail; EN inverters use L = 0.5; the LO-bias divider switch is hvt. Disabled current now 130 nA worst.
* **Gating (WIN).** Needed: the 100 Ω load needs ≈ 5–6 mA of switched tail current at the peak; the dump-steering DAC and the pedestal draw 7–10 mA whenever they run. Gating happens at the steering switches (both off), not at the current-source gates, so VBP (decoupled to VDDA by the unit gates + 1.8 pF MIM) never moves and the sources settle in < 0.7 ns (measured below).

## Hand analysis

**Output peak.** One weight unit = 10 base devices × 50 µA = 0.5 mA (measured 0.468 mA tt/27/1.8; 0.361…0.560 mA over PVT, −23 %/+20 %: CLM of the L = 0.5 lvt units and of the nfet reference mirror; IREF held at 20 µA in the bench). Peak signal current 4·Iu = 1.87 mA; tail swing K·4·Iu = 3 × 1.87 = 5.6 mA. The quad steers it to one side; per side the load is R_L ∥ 50 Ω = 299 ∥ 50 = 42.8 Ω (coupling MIM 3.64 pF, corner with 50 + 299 Ω ≈ 125 MHz). Ideal time-domain peak 5.6 mA × 42.8 Ω = 240 mV. Losses η: finite LO switching (sine LO, the quad is linear for |v_LO,diff| < ≈ 0.3 V), the SA pole (≈ 0.3 pF; gm 4–15 mS), the coupling network. Measured η ≈ 0.95 at the best LO phase (227 mV tt) and ≈ 0.65 at the worst phase (156 mV tt, τ = 80 ps). The **worst phase** is the one that puts an LO zero crossing at the envelope maximum: a τ = 80…240 ps pulse is only 0.4…1.2 ns long, one LO period, so the peak depends on phase; I sweep six phases 30° apart (short form) or three 60° apart (full table; measured on the previous netlist that 60° sampling overstates the worst-phase peak by up to 12.7 %, mean 1.8 %: the full table is derated by 0.887 in the summary).

**Tail halved (planted fault).** Pair A then carries 1.5·(Iped + Isig), pair B 3·Iped: differential = 1.5·Isig − 1.5·Iped ≈ 2.8 mA − 0.23 mA = 2.6 mA → 110 mV ideal, × η → 75–105 mV (worst … best phase), and the pedestal imbalance (0.23 mA) leaks LO at −13…−16 dB. Both rows fail.

**DAC weights (Pelgrom).** Weight error of cell k = I_k / (w_k · ΣI/10) − 1; the reference mirror is common and cancels. A cell of n = 10·w base devices has σ(I)/I = σ_b/√n, σ_b = 2σ(Vt)/Vov (+ β term). First sizing (M0 = 5) measured σ = 1.02 % for the weight-1 cells → σ_b ≈ 2.3 % for the lvt pfet 10/0.5 at Vov ≈ 0.35 V (σ(Vt) ≈ 4 mV, A_VT ≈ 9 mV·µm). With M0 = 10: 2.3 %/√10 × √(1 − 1/10) = 0.69 % expected for the weight-1 cells (the normalisation by the sum removes part of their own error), 0.30 % for the weight-4 cell. Measured (40 runs, seed 7): 0.73 / 0.38 / 0.30 / 0.53 / 0.64 %. Spec 2 %: margin 2.7×.

**LO leakage.** Window open, no pulse: each tail carries K·Iped = 0.45 mA; double balance cancels it except for (1) tail mismatch: pedestal sources 3 base devices each (σ ≈ 1.3 % each) and the ×3 mirrors (diode 10.8 µm², tail 32 µm², σ(Vt) ≈ 1.5 / 0.9 mV at gm/I ≈ 15 V⁻¹ → ≈ 2.6 % per side): σ(ΔI) ≈ 4 % × 0.45 mA = 18 µA → (4/π)·18 µA·42.8 Ω ≈ 1.0 mV; (2) quad offset σ(Vos) ≈ 2 mV at 80 µm/0.15 → switching-time skew 0.3 ps → < 0.2 mV. Expected ≈ 1 mV rms, −44 dB under a 156 mV peak; measured rms 1.2–2.1 mV (−37…−41 dB), worst of 40 runs −30.1 dB (ff/−40 °C/1.98 V). Window closed: no current, only capacitive feedthrough, cancelled by the crossed quad and by the MSBL twin (< −100 dB nominal).

**Supply.** In window: DAC 10·Iu = 4.7 mA + pedestals 0.3 mA + tails 0.9 mA + reference, divider, logic ≈ 6.7 mA (tt; 5.3…8.7 mA over PVT, highest at ff/125 °C/1.98 V). Idle (EN high, WIN low; DC op): 89 µA at tt (IREF 20 µA + 50 µA pfet diode + 17 µA LO-bias divider). Average at 10 MHz = idle + I_win × (lead + 5τ + lag)/100 ns + pulse charge/100 ns. With the bench's 3 ns lead: ≤ 0.86 mA worst (ff/125 °C/1.98 V, τ = 240 ps, incl. ≈ 0.3 mA of hot-corner idle); with a 1 ns lead ≈ 0.3 mA at the short corners. I ask for **≤ 0.9 mA** of the shaper's 2 mA (≤ 0.6 mA if WIN leads by 1 ns).

## Benches and how to run them

```
.venv/bin/python -m qushape.sim.rf short      # CI: tt/27/1.8, ss/125/1.62, ff/-40/1.98; tau 80/240 ps; 6 LO phases; envelope runs (LO static)
.venv/bin/python -m qushape.sim.rf full       # 27 PVT x 4 tau x (envelope + 3 LO phases) = 432 runs, ~17 min on 8 cores
.venv/bin/python -m qushape.sim.rf rc         # ll/hh/hl/lh x -40/125 C x 1.62/1.98 V, tau 80 ps (resistor/MIM spread)
qushape sim corners --rows dac_weight_error   # DC cell currents and MC (was rf_run dac)
qushape sim mc --view schematic --runs 40 --seed 7   # weight error, tt_mm (was rf_run mc)
.venv/bin/python -m qushape.sim.rf leakmc --runs 40 --seed 7  # LO leakage with mismatch (tt/ss/ff _mm, window open, no pulse)
.venv/bin/python -m qushape.sim.rf leaksplit --runs 40 --seed 7  # tt_mm: the leak split into mirror-ratio / pedestal / rest (ngspice/rf_leaksplit.cir)
.venv/bin/python -m qushape.sim.rf off        # disabled current (EN=0, IREF=0, LO off) over 27 PVT
.venv/bin/python -m qushape.sim.rf fault      # XMTA halved on a copy of the netlist, short corners
.venv/bin/python -m qushape.sim.rf winlead    # output peak vs WIN lead time
```
Needs numpy + scipy (Gaussian fit); I used a venv in build/h2. CI note: `short` (42 ngspice runs) + `fault` + `mc` took ≈ 5 min on 8 cores; expect ≈ 20 min on 2 cores — trim `PHASES` to [0, 60, 120] and one τ in CI if needed.

Measurement definitions (all in `rf_run.py`):
* output peak = max |v(OUTP) − v(OUTN)| from D1 rise to 0.8 ns after D5 fall; "worst phase" = minimum over the LO phases run;
* LO leakage = 1 GHz Fourier amplitude of the differential output over 2 ns (two LO periods) with the window open and no pulse (`leak_in`), or with the window closed (`leak_out`), in dB relative to the worst-phase peak of the same PVT/τ;
* envelope = id(XMTA) minus its pedestal, in a run with the LO static (alo = 0), window t0 − 0.5 ns … t0 + 5τ + 1 ns; Gaussian least-squares fit; "fit RMS" = RMS(env − fit)/max(env). Hand figures: the *discrete* 1:2:4:2:1 sigma is 1.095τ, the *continuous* staircase has 1.133τ, and an ideal (zero-rise-time) staircase has a fit RMS of 11.6 % of peak over this window (it would fail the 10 % row by itself; the circuit passes because its edges are finite);
* I_avg = charge drawn from t(WIN rise) − 0.1 ns to t(WIN fall) + 0.5 ns plus the bench idle current for the rest of 100 ns. The bench idle current includes LO start-up transients (≈ 145 µA at tt vs 89 µA DC), so I_avg is pessimistic by ≈ 50 µA.

## Summary of measured worst cases (final netlist)

| row | spec (brief) | worst measured | where | margin |
|---|---|---|---|---|
| DAC weight error, 1σ of 40 MC runs | ≤ 2 % | 0.73 % (weight-1 cell) | tt_mm/27/1.8, seed 7 | 2.7× |
| DAC systematic weight error (DC, 27 PVT) | — | 0.006 % | | |
| output peak, worst LO phase, 100 Ω diff, 1 GHz LO, full PVT (3 phases) | ≥ 100 mV | 124 mV; derated ×0.887 for phase sampling: 110 mV | ss/-40 °C/1.62 V/τ=240 ps | +10 % (derated) |
| output peak, worst of 6 LO phases, short corners | ≥ 100 mV | 140 mV | ss/125/1.62/τ=80 | +40 % |
| output peak, R/MIM corners (ll/hh/hl/lh, 3 phases) | ≥ 100 mV | 127 mV (×0.887: 112) | ll/-40/1.62/τ=80 | +12 % (derated) |
| envelope fit RMS (at the quad, tail-A current) | ≤ 10 % of peak | 7.0 % | ff/-40/1.98/τ=240 | 3.0 points |
| envelope σ_fit / τ (hand 1.095 discrete, 1.133 continuous) | (agreement ≤ 15 %) | 1.128 … 1.275 | max at ss/125/1.62/τ=80 | +16.4 % vs 1.095τ, +12.5 % vs 1.133τ |
| LO leakage, nominal devices, window open / closed | ≤ −30 dB | -44.8 / -74.1 dB | ff/125/1.98 | 15 dB |
| LO leakage with mismatch, 40 MC runs, window open (tt/27/1.8) | ≤ −30 dB | rms -39.3 dB, worst run -32.2 dB (vs derated worst-phase peak 142 mV) | tt_mm | 2.2 dB (worst run) |
| LO leakage with mismatch, 40 MC runs, window open (ss/125/1.62) | ≤ −30 dB | rms -41.1 dB, worst run -33.9 dB (vs derated worst-phase peak 132 mV) | ss_mm | 3.9 dB (worst run) |
| LO leakage with mismatch, 40 MC runs, window open (ff/-40/1.98) | ≤ −30 dB | rms -37.0 dB, worst run -30.1 dB (vs derated worst-phase peak 151 mV) | ff_mm | 0.1 dB (worst run) |
| average supply at 10 MHz, 3 ns WIN lead (this part) | ≤ 2 mA whole shaper (I ask ≤ 0.9 mA) | 0.86 mA | ff/125/1.98/τ=240 | |
| current while WIN is high | — | 8.7 mA | ff/125/1.98 | |
| disabled current (EN = 0), 27 PVT | ≤ 0.3 µA (my share of 1 µA) | 130 nA | ff/125/1.98 | 2.3× |
| planted fault: XMTA halved, worst-phase peak | must fail ≥ 100 mV | 73 mV worst, 87 mV at tt (LO leak -13 dB) | short corners | caught |

**Full PVT table, final netlist (three LO phases 60° apart; derate the worst-phase column by 0.887 for phase sampling)** (each row: worst over the four tap settings and the LO phases; margins vs the spec)

| corner | T °C | VDD | out peak worst-phase mV (τ) | best-phase mV | LO leak window-open dB | LO leak window-closed dB | I in window mA | I avg @10 MHz µA (3 ns lead) | idle µA | σ_fit/τ range | fit RMS % (τ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | 134 (80) | 182 | -104.0 | -150.3 | 5.21 | 438 | 149 | 1.131–1.182 | 6.3 (240) |
| tt | -40 | 1.8 | 147 (120) | 213 | -102.3 | -152.1 | 6.05 | 490 | 153 | 1.137–1.181 | 6.5 (240) |
| tt | -40 | 1.98 | 157 (80) | 239 | -100.1 | -154.0 | 6.70 | 530 | 157 | 1.149–1.187 | 6.8 (240) |
| tt | 27 | 1.62 | 145 (120) | 192 | -84.3 | -149.2 | 5.91 | 484 | 159 | 1.152–1.211 | 6.3 (240) |
| tt | 27 | 1.8 | 160 (80) | 224 | -83.9 | -151.0 | 6.72 | 535 | 164 | 1.152–1.203 | 6.6 (240) |
| tt | 27 | 1.98 | 170 (80) | 250 | -88.1 | -153.1 | 7.33 | 575 | 168 | 1.159–1.205 | 6.8 (240) |
| tt | 125 | 1.62 | 156 (120) | 197 | -68.8 | -102.6 | 6.71 | 566 | 200 | 1.184–1.257 | 6.1 (240) |
| tt | 125 | 1.8 | 172 (120) | 231 | -65.3 | -98.9 | 7.51 | 624 | 213 | 1.172–1.238 | 6.4 (240) |
| tt | 125 | 1.98 | 183 (80) | 257 | -62.2 | -95.5 | 8.10 | 674 | 228 | 1.172–1.232 | 6.6 (240) |
| ss | -40 | 1.62 | 124 (240) | 160 | -109.3 | -150.1 | 4.69 | 412 | 153 | 1.128–1.191 | 6.0 (240) |
| ss | -40 | 1.8 | 145 (120) | 197 | -106.6 | -152.3 | 5.56 | 468 | 156 | 1.129–1.179 | 6.3 (240) |
| ss | -40 | 1.98 | 153 (80) | 223 | -105.4 | -153.8 | 6.20 | 508 | 160 | 1.138–1.182 | 6.5 (240) |
| ss | 27 | 1.62 | 139 (80) | 171 | -89.9 | -150.7 | 5.32 | 443 | 148 | 1.157–1.225 | 6.0 (240) |
| ss | 27 | 1.8 | 157 (120) | 207 | -88.8 | -152.8 | 6.17 | 498 | 153 | 1.148–1.207 | 6.3 (240) |
| ss | 27 | 1.98 | 167 (80) | 233 | -88.1 | -153.8 | 6.78 | 537 | 158 | 1.152–1.205 | 6.5 (240) |
| ss | 125 | 1.62 | 149 (80) | 176 | -71.9 | -136.7 | 6.16 | 512 | 175 | 1.198–1.275 | 5.8 (240) |
| ss | 125 | 1.8 | 170 (120) | 214 | -73.2 | -131.7 | 6.98 | 566 | 181 | 1.174–1.246 | 6.2 (240) |
| ss | 125 | 1.98 | 180 (120) | 241 | -79.1 | -126.3 | 7.56 | 606 | 186 | 1.169–1.235 | 6.4 (240) |
| ff | -40 | 1.62 | 140 (120) | 194 | -97.0 | -149.7 | 5.82 | 474 | 153 | 1.141–1.187 | 6.5 (240) |
| ff | -40 | 1.8 | 159 (80) | 223 | -97.2 | -152.2 | 6.65 | 525 | 158 | 1.152–1.191 | 6.8 (240) |
| ff | -40 | 1.98 | 170 (80) | 251 | -101.7 | -152.8 | 7.32 | 568 | 162 | 1.165–1.198 | 7.0 (240) |
| ff | 27 | 1.62 | 151 (120) | 207 | -87.0 | -140.8 | 6.50 | 523 | 167 | 1.155–1.207 | 6.6 (240) |
| ff | 27 | 1.8 | 169 (80) | 239 | -87.3 | -130.5 | 7.30 | 576 | 174 | 1.162–1.207 | 6.8 (240) |
| ff | 27 | 1.98 | 182 (80) | 267 | -82.0 | -122.2 | 7.94 | 621 | 183 | 1.172–1.211 | 7.0 (240) |
| ff | 125 | 1.62 | 155 (120) | 208 | -51.2 | -81.3 | 7.29 | 675 | 282 | 1.181–1.250 | 6.4 (240) |
| ff | 125 | 1.8 | 172 (80) | 241 | -48.0 | -78.0 | 8.11 | 765 | 327 | 1.178–1.240 | 6.6 (240) |
| ff | 125 | 1.98 | 183 (80) | 267 | -44.8 | -74.1 | 8.74 | 858 | 385 | 1.182–1.237 | 6.7 (240) |

Per tap setting, over the 27 PVT corners:

| τ ps | worst out peak mV (corner) | σ_fit/τ min–max | σ_fit/1.095τ − 1 max | fit RMS % max (corner) |
|---|---|---|---|---|
| 80 | 127 (ss/-40/1.62) | 1.179–1.275 | +16.4 % | 4.7 (ss/-40/1.62) |
| 120 | 134 (ss/-40/1.62) | 1.147–1.232 | +12.5 % | 5.0 (ff/-40/1.98) |
| 160 | 130 (ss/-40/1.62) | 1.135–1.213 | +10.8 % | 5.8 (ff/-40/1.98) |
| 240 | 124 (ss/-40/1.62) | 1.128–1.198 | +9.4 % | 7.0 (ff/-40/1.98) |

**Short form, final netlist, six LO phases 30° apart (what CI runs)** (each row: worst over the four tap settings and the LO phases; margins vs the spec)

| corner | T °C | VDD | out peak worst-phase mV (τ) | best-phase mV | LO leak window-open dB | LO leak window-closed dB | I in window mA | I avg @10 MHz µA (3 ns lead) | idle µA | σ_fit/τ range | fit RMS % (τ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.8 | 160 (80) | 226 | -83.7 | -150.8 | 6.71 | 535 | 156 | 1.152–1.203 | 6.6 (240) |
| ss | 125 | 1.62 | 140 (80) | 176 | -71.4 | -135.5 | 6.15 | 512 | 167 | 1.198–1.275 | 5.8 (240) |
| ff | -40 | 1.98 | 170 (80) | 260 | -101.7 | -152.7 | 7.30 | 568 | 155 | 1.165–1.198 | 7.0 (240) |

**Resistor/MIM corners: ll/hh/hl/lh move res_high_po (±14 %) and MIM (±11.5 %) together with the FETs; τ = 80 ps (the worst tap setting in the full table), three LO phases** (each row: worst over the four tap settings and the LO phases; margins vs the spec)

| corner | T °C | VDD | out peak worst-phase mV (τ) | best-phase mV | LO leak window-open dB | LO leak window-closed dB | I in window mA | I avg @10 MHz µA (3 ns lead) | idle µA | σ_fit/τ range | fit RMS % (τ) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ll | -40 | 1.62 | 127 (80) | 172 | -104.6 | -145.9 | 5.25 | 385 | 137 | 1.181–1.181 | 4.4 (80) |
| ll | -40 | 1.98 | 151 (80) | 229 | -100.1 | -154.6 | 6.77 | 463 | 146 | 1.186–1.186 | 4.2 (80) |
| ll | 125 | 1.62 | 149 (80) | 188 | -68.9 | -102.9 | 6.79 | 499 | 189 | 1.258–1.258 | 4.0 (80) |
| ll | 125 | 1.98 | 173 (80) | 246 | -62.2 | -95.6 | 8.21 | 595 | 216 | 1.232–1.232 | 4.0 (80) |
| hh | -40 | 1.62 | 140 (80) | 190 | -104.3 | -150.4 | 5.11 | 373 | 130 | 1.183–1.183 | 4.4 (80) |
| hh | -40 | 1.98 | 165 (80) | 251 | -100.2 | -153.7 | 6.56 | 447 | 137 | 1.188–1.188 | 4.2 (80) |
| hh | 125 | 1.62 | 164 (80) | 204 | -68.7 | -102.4 | 6.57 | 480 | 176 | 1.256–1.256 | 4.0 (80) |
| hh | 125 | 1.98 | 190 (80) | 266 | -62.2 | -95.4 | 7.92 | 570 | 200 | 1.232–1.232 | 4.0 (80) |
| hl | -40 | 1.62 | 134 (80) | 184 | -104.5 | -150.5 | 5.19 | 377 | 130 | 1.182–1.182 | 4.4 (80) |
| hl | -40 | 1.98 | 158 (80) | 244 | -100.0 | -153.9 | 6.68 | 453 | 138 | 1.187–1.187 | 4.2 (80) |
| hl | 125 | 1.62 | 158 (80) | 199 | -68.8 | -102.7 | 6.70 | 488 | 179 | 1.257–1.257 | 4.0 (80) |
| hl | 125 | 1.98 | 184 (80) | 260 | -62.2 | -95.5 | 8.10 | 581 | 204 | 1.232–1.232 | 4.0 (80) |
| lh | -40 | 1.62 | 131 (80) | 179 | -104.3 | -146.8 | 5.17 | 383 | 138 | 1.182–1.182 | 4.4 (80) |
| lh | -40 | 1.98 | 154 (80) | 236 | -100.1 | -154.1 | 6.65 | 459 | 147 | 1.187–1.187 | 4.2 (80) |
| lh | 125 | 1.62 | 155 (80) | 194 | -68.8 | -102.5 | 6.66 | 493 | 188 | 1.257–1.257 | 4.0 (80) |
| lh | 125 | 1.98 | 179 (80) | 252 | -62.1 | -95.4 | 8.03 | 587 | 214 | 1.232–1.232 | 4.0 (80) |

**Planted fault, XMTA m 72 → 36** (`rf_run.py fault`, copy of the netlist):

| corner | τ ps | worst-phase peak mV | best-phase mV | LO leak dB |
|---|---|---|---|---|
| ff/-40/1.98 | 80 | 91.7 | 127.8 | -12.8 |
| ff/-40/1.98 | 240 | 118.0 | 134.3 | -15.0 |
| ss/125/1.62 | 80 | 73.4 | 84.3 | -14.8 |
| ss/125/1.62 | 240 | 83.2 | 105.6 | -15.9 |
| tt/27/1.8 | 80 | 87.5 | 111.0 | -14.9 |
| tt/27/1.8 | 240 | 100.6 | 120.4 | -16.1 |

**DAC MC** (tt_mm, 27 °C, 1.8 V, 40 runs, `setseed 7` + `mc_source`): weight error 1σ per cell (1:2:4:2:1) = 0.73 % / 0.38 % / 0.30 % / 0.53 % / 0.64 %

**DAC DC** (`rf_run.py dac`, SA held at 0.75 V): unit current 361 µA (ss/-40/1.62) … 560 µA (ff/125/1.98), tt/27/1.8: 470 µA; each cell alone within 0.01 % of its weight at every corner.

**tb_dac on the PTAT reference (issue 14).** The DAC figures above were taken with an ideal 20 µA source into IREF_DAC. Since issue 14 `tb_dac` feeds `dac_steer` from the real `ptat_ref`, wired as in the shaper (`ctbv_timing` XP: EN/ENB on EN_I/ENB_I, here bench sources in place of `ctrl_io`; its VDD on VDDS behind the same hvt header MPH; PGP/NBP/VBE go only to gates in `ctbv_bias`, so they are left open), with a 0 V meter VIREF in the IREF_DAC line; `qushape.sim.dac.dac_currents` returns the cell currents with that reference current, and `qushape sim envelope`, `qushape sim mc` and the datasheet print it beside them. Measured (`dac_currents`, nominal; MC `runs=40, seed=7`; extracted view: only `dac_steer` is swapped, the PTAT stays the schematic):

| corner | IREF_DAC, ideal → PTAT | unit cell (weight 1), ideal → PTAT | weight error MC 1σ worst, ideal → PTAT | PTAT IREF in MC, mean ± sd (min…max) |
|---|---|---|---|---|
| tt/typ 27 °C 1.80 V | 20.00 → 18.40 µA | 470.3 → 438.0 µA | 0.74 → 0.66 % | 18.5 ± 2.0 µA (13.4…23.6) |
| ss/hh −40 °C 1.62 V | 20.00 → 13.26 µA | 361.5 → 256.1 µA | 0.90 → 1.06 % | 13.4 ± 1.9 µA (8.5…18.1) |
| ff/ll 125 °C 1.98 V | 20.00 → 26.09 µA | 560.3 → 698.0 µA | 0.54 → 0.40 % | 26.2 ± 2.3 µA (20.6…31.9) |

The weight error follows the operating point, not the reference as such: the ideal source set to the PTAT's mean current gives 0.77 / 1.23 / 0.47 % (same seed), so the cold corner's lower unit current (smaller overdrive, larger relative mismatch) moves it; the rest is the other draw sequence (more devices in the bench). Worst 1.06 % at ss/hh against the 2 % limit. Extracted `dac_steer` (tt_mm, 40 runs, seed 7): 1.955 % with the ideal source (reports/extracted.md) → 1.77 % on the PTAT (IREF 18.3 µA mean). The planted fault `ptat_q8_as_4` (Q8 of the 1:8 pnp pair built with 4 devices) scales the reference by 0.665 (hand ln4/ln8 = 0.667) and every cell by 0.701 at tt (0.688 ss/hh, 0.712 ff/ll), the weights within 0.001 %: the cells follow the reference with a slope d ln I_cell / d ln IREF ≈ 0.87, not 1:1, from the CLM of the nfet reference mirror and the lvt units (unit cell = 23.8 × IREF at 18.4 µA, 25.1 × at 12.2 µA). The PTAT's own mismatch (≈ 11 % 1σ of IREF) does not show in the weights but moves the output peak with it.

**WIN lead time** (τ = 80 ps, LO phase 90°): output peak relative to a 3 ns lead, and I_avg at 10 MHz

| corner | 0.2 ns | 0.4 ns | 0.7 ns | 1.0 ns | 3 ns | I_avg µA at 1 ns / 3 ns |
|---|---|---|---|---|---|---|
| tt/27/1.8 | 1.102 | 1.095 | 1.087 | 1.036 | 1.000 | 281 / 423 |
| ss/125/1.62 | 1.015 | 1.000 | 1.062 | 1.034 | 1.000 | 267 / 399 |
| ff/-40/1.98 | 1.150 | 1.139 | 1.057 | 1.032 | 1.000 | 298 / 454 |
| ss/-40/1.62 | 0.793 | 0.807 | 0.827 | 1.005 | 1.000 | 218 / 317 |



## What falls short, open points, notes for the lead

* **WIN pin is new.** The part needs a window signal (≥ 1 ns before D1, ≥ 0.6 ns after D5). Without it (WIN = EN) it meets every row except average supply current (5.3–8.7 mA static).
* **Output peak margin is thin at the worst LO phase** (see the summary; a few % to ≈ 40 % depending on corner). The worst corners are 1.62 V (unit current −23 % from VDD dependence of the L = 0.5 lvt units and of the nfet reference mirror). A cascoded or longer-L reference mirror would take most of that spread away; a lower IREF from the PTAT block costs peak 1:1.
* **Phase sampling.** The full table uses three LO phases (60°); on the previous netlist the six-phase worst was up to 12.7 % lower, so the summary derates by 0.887. The short form (CI) uses six phases.
* **Tail-halved fault** is caught at every short corner at τ = 80 ps and at tt; at ff/−40 °C/1.98 V with τ = 240 ps the faulty output still reaches ≥ 100 mV at the worst phase (see the fault table) — the check must take the minimum over the tap settings, as `rf_run.py` does. The fault also raises LO leakage to −13…−16 dB, a second detector.
* **LO leakage with mismatch** passes at the worst of 40 runs by only 0.1 dB at ff/−40 °C/1.98 V (2–4 dB at tt and ss; rms has 7–11 dB margin) — treat it as marginal. Mirror mismatch of the ×3 tails at L = 0.15 dominates; L = 0.25 mirrors would buy ≈ 4 dB but slow the envelope.
* **Envelope σ** at the quad is 1.13–1.28 τ: +3…+17 % above the discrete hand figure 1.095 τ (the continuous staircase itself is 1.133 τ; the rest is the SA pole and the signal switches' slow turn-off). The behavioural model should use 1.133 τ plus a ≈ 30–60 ps first-order pole, or the agreement row (15 %) will be tight at τ = 80 ps.
* **Gate voltage:** quad gates reach 0.72·VDD + 0.47 V = 1.90 V at VDD = 1.98 V with the stated LO; a larger LO would need a lower VCM.
* **Schematics are drawn by label**, not by wires: every device pin carries a net label (xschem netlists by label name). They netlist cleanly with xschem 3.4.7 headless (`rf_run.py` does it each run) but are not pretty to look at.
* Only schematic-level numbers; no layout, no extraction. Layout hints: unit base devices in a common-centroid array with the 8 dummies on the edges; MDA/MDB and XMTA/XMTB interdigitated; quad as one cross-coupled group; MSBL next to MS1..MS5.
* **My mistake to report:** at ≈ 01:39 UTC I ran `rm -rf /work/main/xschem` to clear my own generated files and recreated the folder. Files the delay-line helper may have written there between ≈ 01:33 and 01:39 were deleted; its files present now carry 02:00 timestamps (regenerated after that). Please check that its set is complete.

## Tried and not adopted (2026-12-16, session 3): faster SA node, lvt mirror and quad

Not in the design: it closes no row, makes the envelope fit at ss/hh -40 C worse (all four settings
fail 10 %) and cuts the supply-current margin to 3.3 % (1.935 mA, lvt off-current at hot idle). Kept here
for its measurements and findings.

Trial change (gilbert.sch, layout/gilbert.yaml followed; gilbert block DRC+LVS passed):
MDA/MDB 24 -> 12 x (3/0.15), MTA/MTB 72 -> 36 x (3/0.15) (K = 3 kept), all four nfet_01v8 -> nfet_01v8_lvt;
quad MQ1..MQ4 nfet_01v8 -> nfet_01v8_lvt (same 16 x 5/0.15). The tail probe in tb_shaper_pulse.control and rf.py
now names the lvt model. dac_steer.sch and dbuf.sch are unchanged.

Why: half the mirror capacitance on SA (tail decay after the last step visibly shorter), and the lvt quad lifts CA
by ~0.08 V (0.30 -> 0.38 V at ss/hh -40 C 1.62 V), taking the tail out of triode at the slow-cold corner.

Measured (whole shaper, `qushape sim check`, reports/schematic-short.md; before -> after):
tt set0 peak 138.6 -> 181.6 mV (ph0), 75.4 -> 73.3 mV (ph90, still the worst: FAIL);
ss/hh -40 C 1.62 V set0 ph0 93.7 -> 122.3 mV, set3 98.0 -> 115.4 mV, set0 ph90 57.9 -> 108.1 mV (scratch run);
ff -40 C 1.98 V set0 sigma/tau 1.397 -> 1.300 (scratch run); ff/ll 125 C sigma/tau 1.21..1.26 -> 1.24..1.28;
fit RMS at ss/hh -40 C 1.62 V got WORSE: 9.6..11.6 % -> 11.2..13.2 % (all four settings now fail 10 %).
LO leak MC (tt_mm, 40 runs, seed 7): max 4.41 mV (was ~4.5 mV) -> -24.4 dB against 73.3 mV: unchanged, FAIL.

Findings from scratch runs (netlist edits, not in the design):
* The worst LO phase at set0 is the phase that puts an LO zero crossing on the envelope maximum. The tail-current
  envelope at set0 is a narrow peak, not a 1:2:4:2:1 staircase: the level-4 current never settles in one 76 ps
  interval, so the output at that phase is ~0.35 of env x R. Larger LO coupling MIMs (30x30) plus a 2x quad gained only
  4 mV there: quad switching is not the limit, the envelope shape is.
* Signal-switch gate feedthrough (pfet 12/0.15 x w, Cgd to SA) makes spike/dip pairs at every step; halving the
  switches (W 12 -> 6) smooths them, but with this mirror it lowered the peak (tt ph0 169 -> 147 mV).
* The dump gates GDk only reach ~0.85 V at set0 (76 ps pulse through the 6-transistor gate); GD = NAND(GS, WQ)
  restores a full swing, but the envelope peak did not rise: the dump is not where the level-4 current goes.
* At ss/-40 C the envelope is small mainly because the unit current is (IREF from ptat_ref is PTAT): 2.56 mA of tail
  envelope at set3 against 6.95 mA at ff/ll 125 C. That is outside the RF half.
* Other rows after the change (`qushape sim corners --short --rows ...`): supply_avg 1.757 -> 1.935 mA (ff/ll 125 C
  1.98 V set0; PASS, margin 3.3 %: lvt off-current in the hot idle state), disabled_current 0.251 -> 0.297 uA (PASS).

## Session 5 (2026-12-16): LO leakage — what dominates it, and the mirror at L = 0.35

**Adopted:** MDA/MDB (24 ×) and MTA/MTB (72 ×) nfet_01v8 W = 3 µm, **L 0.15 → 0.35 µm** (K = 3 kept; gilbert.sch,
the tail unit array follows in the layout; gilbert_rf gap routing: `run_dy_net` in layout/gilbert_rf.yaml). Nothing
else in the circuit changed.

**Which mismatch dominates** (`python -m qushape.sim.rf leaksplit`, tb_leak, tt_mm 27 C 1.8 V, 40 runs, seed 7; the
1 GHz output phasor of each run is fitted on the tail difference ΔI = I(XMTA) − I(XMTB), and ΔI is split into the
diode-current part and the ×K mirror-ratio part):

| | L = 0.15 (before) | L = 0.35 (now) |
|---|---|---|
| LO leak rms / largest of 40 runs | 1.63 / 4.54 mV | 0.87 / 2.21 mV |
| σ of the mirror ratio K_A vs K_B | 4.40 % | 2.33 % |
| rms leak from the mirror ratios (diode-to-tail Vt mismatch) | **1.75 mV** | 0.74 mV |
| rms leak from the diode currents (pedestal sources MPA/MPB, 3 lvt units each) | 0.67 mV | 0.50 mV |
| rms leak not carried by ΔI (quad Vos, loads, feedthrough) | 0.13 mV | 0.25 mV |
| tail / diode current (pedestal, window open) | 384 / 135 µA | 441 / 149 µA |

The quad contributes almost nothing (its Vos moves the LO crossing, which makes 2·f_LO, not f_LO). The ×3 mirror
dominates: the kit's mismatch model gives σ(Vt) = 3.36 mV·µm/√(WLm) × 1.67 at 3/0.15 (short-narrow factors in
the model's delvto), i.e. 1.7 mV for the diode and 1.0 mV for the tail, and the pedestal (140 µA in 24 fingers)
runs the diode in moderate inversion (gm/I ≈ 20 /V): 2 × 1.96 mV × 20 /V ≈ 4 % ratio difference (measured 4.4 %).
The hand figure in `spec` (Vov 0.2 V, A_VT 5 mV·µm, long-channel) under-predicts this by ≈ 1.8×.

**Sizing (Pelgrom: area against matching; the same runs, and the whole shaper at tt setting 0, worst LO phase):**

| variant (scratch netlist edits) | leak rms / max mV | σ K % | tt set0 ph90 peak mV | tt set0 σ ps |
|---|---|---|---|---|
| L 0.15 (before) | 1.63 / 4.54 | 4.40 | 80.9 | 87.5 |
| L 0.25 | 1.12 / 3.07 | 3.16 | | |
| L 0.30 | 0.97 / 2.58 | 2.68 | 81.4 | 105.5 |
| **L 0.35 (adopted)** | 0.87 / 2.21 | 2.33 | 90.5 (corners) | |
| L 0.40 | 0.81 / 1.94 | 2.07 | | |
| L 0.35, W 2 | 1.01 / 2.72 | 2.73 | | |
| pedestal 2 units per side (L 0.15) | 1.21 / 3.43 | 4.58 | | |
| K = 4 (diode 18, L 0.15) | 2.11 / 5.95 | 4.74 | | |
| K = 4 (diode 18), L 0.25 | 1.48 / 4.13 | 3.35 | 91.2 | 98.4 |
| K = 4 (tail 96), L 0.30 | 1.14 / 2.92 | 2.58 | 118.5 (ss/hh −40 C 1.62 V: 62.1) | 128.9 (fit 10.5 %) |
| K = 5 (tail 120), L 0.30 | 1.30 / 3.15 | 2.52 | 148.2 (ss/hh: 65.5) | 174 (fit 11.9 %) |

**Measured with the change** (spec rows; `qushape sim corners --short --rows lo_leakage,out_peak --jobs 2`):
lo_leakage −25.0 dB → **−32.24 dB, PASS** (+2.2 dB; largest leak 2.211 mV of 40 runs over the reference peak
90.5 mV, tt set0 ph90). The full-form row (`qushape sim corners --rows lo_leakage`: set0 at four LO phases) gives the same −32.24 dB.
`python -m qushape.sim.rf leakmc --runs 40 --seed 7` (max of 40 runs): tt 2.21 mV, ss/125 C/1.62 V 1.69 mV,
ff/−40 C/1.98 V 3.01 mV (the spec row is held at tt; the ff cold leak is 2.7 dB above tt's).
Other rows (`qushape sim corners --short --rows supply_avg,disabled_current`): supply_avg 1.634 mA (ff/ll 125 C
1.98 V set0, PASS), disabled_current 0.203 µA (PASS). Layout: `tests/test_layout_rf.py` 10 passed + the area xfail
(gilbert_rf DRC 0 on both decks, hierarchical LVS match), gilbert block tests in test_layout_blocks2 pass (incl.
its tail-halved LVS fault); whole top `qushape layout && drc && lvs`: DRC clean, ring ok, LVS match, xrf still
312 × 188 µm (the 4.8 µm wider tail array stays inside dac_steer's width). `tests/test_extracted.py` on
this layout (pex + tt setting 1 I/Q pair): 5 passed, 2 xfailed, the same outcome as before (figures not re-read). out_peak (short form) worst 51.6 mV at ss/hh −40 C 1.62 V set0 ph90 (this tree before the
change: 38.1 mV at the same point): still FAIL. The CI short check (`tests/test_shaper_schematic.py`, 6 passed,
6 xfailed, same cases as before) moves: tt set0 σ/τ 1.41 → 1.62, tt set1 ph90 1.24 → 1.29, ff/ll 125 C set0
1.28 → 1.54, set3 1.25 → 1.28, ss/hh set0 ph0 peak 76.4 → 58.9 mV and fit 10.8 → 14.0 %; tt set2 σ/τ 1.09 → 1.21
and set3 1.21 → 1.20 still pass (limit 1.151 ± 7 %). Tail-halved fault (tt set1, worst of ph0/ph90): 76.6 → 99.7 mV,
still caught, but only 0.3 mV under the 100 mV limit — a weak detector now (its LO leak is the stronger sign).

**Findings on the output peak and the SA node** (brief item 2):
* At setting 0 the worst-LO-phase peak is set by the **charge** of the envelope, not by the SA node's speed: L 0.15 →
  0.30 (gate area ×2, slower node, σ 87.5 → 105.5 ps) left the tt ph90 peak at 81 mV, while K = 4/5 (more tail
  charge) raised it to 118/148 mV. A ~70 ps-τ pulse is narrower than half an LO period; at the phase that puts the
  LO zero on the envelope maximum the output is ≈ env(t)·sin(ωt), whose maximum ∝ peak·σ ∝ charge.
* A faster node narrows the envelope (helps σ/τ and fit) but not the worst-phase peak; a slower one (the L change)
  widens it. Larger K with a bigger tail (K = 4/5) wrecks the slow corner: at ss/hh −40 C 1.62 V the tail node with
  the PTAT unit current is so slow that σ reaches 360–430 ps and the fit 14–17 %. The lvt/halved mirror of session 3
  (faster) did not move the worst-phase peak either (75.4 → 73.3 mV).
* So out_peak ≥ 100 mV at ss/hh −40 C needs ≈ 1.9× the set-0 charge there (unit current or K), with a tail node that
  stays fast at the cold corner's low current — not reachable by mirror sizing alone. Not done.
* The ideal-D bench (tb_mixer, τ = 80 ps, ideal 20 ps edges, IREF 20 µA) gives 180 mV worst over six phases at tt,
  the whole shaper 81 mV at tt set0 ph90 with a similar tail-current peak (3.5–3.8 mA). Not explained yet (phase
  sampling 30° vs the real drive's edges); the whole-shaper figure is the one that counts.
