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
| `xschem/tb_dac.sch` | DC bench: each cell steered on alone, pedestal, supply; MC |
| `xschem/tb_mixer.sch` | transient bench: D1..D5 ideal pulses at τ, WIN, LO, 2×50 Ω load; DAC current probe (VAMA) between DAC and mixer |
| `xschem/tb_leak.sch` | bench on the wrapper `gilbert_rf`: LO leakage with window open and no pulse (MC), disabled current (EN=0) |
| `ngspice/rf_mixer.cir`, `rf_dac.cir`, `rf_leak.cir` | control-deck templates (rendered per corner) |
| `ngspice/rf_run.py` | netlists every .sch with xschem headless, renders the decks, runs one ngspice per core (`num_threads=1`), measures, prints tables; `short`, `full`, `rc`, `mc`, `dac`, `leakmc`, `off`, `fault`, `winlead` |

Pin orders (from the netlists xschem writes with `top_is_subckt 1`):

```
.subckt gilbert_rf VDD VSS EN WIN IREF_DAC D1 D2 D3 D4 D5 LOP LON OUTP OUTN
.subckt dac_steer  VDD VSS EN WIN IREF_DAC D1 D2 D3 D4 D5 SA SB
.subckt gilbert    VDD VSS EN SA SB LOP LON XP XN
.subckt outstage   VDD VSS XP XN OUTP OUTN
```

Waveforms (for the lead's Python): every mixer/envelope job writes `build/rf/jobs/<job>/wave.txt` (ngspice `wrdata`: pairs of columns *time, value*):
`v(OUTP)-v(OUTN)` [V], `i(VAMA)` DAC current into SA [A], `i(VVDD)` [A, negative = drawn], `id(XMTA)` tail A [A], `id(XMTB)` tail B [A].
`rf_run.py --json f.json` dumps every measured figure.

## Interface the lead must provide (differs from the brief in one point: **WIN**)

* **WIN** (new input, active high, 1.8 V CMOS): the DAC and the mixer bias run only while WIN is high. It must rise **≥ 1 ns before D1 rises** (see the window table) and fall **≥ 0.6 ns after D5 falls**. With WIN tied to EN the part works, but draws its in-window current (5.3–7.3 mA) all the time and breaks the 2 mA budget. A simple source: set by TRIG, cleared by a delayed D5 fall (or by a tap after D5). If the timing block cannot make it, say so and I'll derive it inside from TRIG.
* **IREF_DAC**: 20 µA pushed **into** the pin (nfet diode to VSS, pin sits at ≈ 0.78 V at tt/27 °C, 0.65–0.9 V over PVT). The DAC unit current is 25× IREF (one weight unit = 0.5 mA); every error of IREF moves the output peak 1:1 but not the weights.
* **EN**: high = on. EN low cuts IREF mirror, pulls VBP to VDD, the window and the LO-bias divider.
* **D1..D5**: 1.8 V CMOS, active high, each high for one τ, in sequence. Input load: a pass gate + an inverter + ~ (2×w) NAND inputs per cell (weight w), roughly 8–30 fF.
* **LO**: external, differential, **0.5 V peak per side (1.0 V peak differential) from a 50 Ω source**, AC-coupled on chip (MIM ≈ 0.8 pF per side, 20.9 kΩ to an on-chip bias VCM = 0.72·VDD ≈ 1.30 V). Why AC-coupled: the quad needs its gate CM near 1.3 V so the tails keep ≥ 0.35 V; a DC-coupled LO would force the user to track VDD. Why 0.5 V: at 0.4 V the quad stays in its linear region for a third of the cycle and the worst-phase peak at τ=160 ps dropped to ≈110 mV; 0.5 V gives harder switching. Gate maximum: 0.72·1.98 + 0.47 = 1.90 V (< 1.98 V).
* **OUTP/OUTN**: drive the bench load of **50 Ω per side to ground** (= 100 Ω differential, what a differential probe into two 50 Ω scope inputs sees), through 3.64 pF MIM per side.

## Topology and why

```
 IREF 20uA -> MN0 (nfet diode) -> MN1 x2.5 -> MP0 (pfet_01v8_lvt diode = 1 base device, 50 uA) -> VBP (+1.8 pF MIM to VDD)
 DAC cell k (weight w): MUk = 10*w base devices (lvt pfet W=10 L=0.5) -> Xk -+- MSk (pfet 12/0.15 x w) -> SA   (signal)
                                                                               +- MDk (pfet 12/0.15 x w) -> DUMP (nfet diode, keeps Xk at its signal-state voltage)
 pedestal: 3 base devices -> (switch on while WIN) -> SA, and 3 -> SB; MSBL = always-off twin of the 5 signal switches on SB
 EN: hvt header MHDR (pfet_01v8_hvt 100 x 10/0.15) feeds the DAC rail VDDA (sources, switches, drivers, window logic)
 mixer lower stage: SA -> MDA diode (24 x 3/0.15)  -> XMTA tail (72 x 3/0.15, K = 3) -> quad pair A (MQ1 to XP, MQ2 to XN)
                    SB -> MDB diode (24 x 3/0.15)  -> XMTB tail (72 x 3/0.15)        -> quad pair B (MQ3 to XN, MQ4 to XP)
 quad 4 x (16 x 5/0.15), gates GLP/GLN = LO via MIM + 20.9k to VCM;  loads res_high_po 5.73 x 4 (299 ohm) to VDD
 outstage: XP/XN -> 2 x (30x30) MIM -> OUTP/OUTN ; VDD-VSS decap 4 x (30x30) MIM (7.3 pF)
```

* **Current-mode Gilbert.** The DAC current (envelope + pedestal) is mirrored ×3 into tail A; a matched pedestal is mirrored into tail B. The quad is a standard double-balanced quad with crossed outputs, so every current common to both tails (the pedestal) cancels at the output; only the envelope is up-converted. Keeping the envelope in current form makes it linear by construction (no voltage-driven transconductor to compress the level-4 step); the mirror gain K = 3 is a device-count ratio.
* **Mixer tail device = `XMTA`** (in `gilbert`, `m=72` of nfet 3/0.15). The output is ∝ its multiplier. Planted fault = `m=36` (`rf_run.py fault` edits a copy of the netlist).
* **Pedestal** (150 µA per side into SA/SB, i.e. 0.45 mA per tail) keeps the mirror diodes alive so that the level-1 step does not start from a dead node; it costs LO leakage only through tail mismatch (double balance).
* **Dump into a diode** (MNDUMP, 96 × 3/0.15) instead of VSS: the steering node Xk sits at almost the same voltage whether the cell steers to SA or to DUMP, so the big unit-device drain capacitance is not recharged at every step.
* **Drivers**: D → pass gate → NAND(·, WQ) → signal switch gate; D → inverter → NAND(·, WQ) → dump switch gate (both two stages). The signal-gate NAND has a weak pull-up: the signal switch turns on fast and off slowly, which removed a 30 ps dip between consecutive cells (the pfet switch turns off at 1/3 of its gate swing but on at 2/3). With WQ low (window closed) both switches of every cell are off, so the DAC draws nothing.
* **lvt pfets for the unit devices.** The standard pfet_01v8 at L = 0.5 µm has |Vt| ≈ 0.98 V here (measured), which leaves no headroom at 1.62 V; pfet_01v8_lvt (|Vt| ≈ 0.41 V at L=0.5) gives ≥ 0.3 V across the unit device at 1.62 V. Switches are pfet_01v8 at L = 0.15 (|Vt| ≈ 0.69 V).
* **Leakage twin MSBL.** Without it SA collected the off-state leakage of five signal switches and SB none; at ff/125 °C this unbalanced the tails with the window closed and gave −30 dB LO leakage. With the twin the nominal leakage is −68…−90 dB.
* **EN header.** pfet_01v8 at L = 0.15 leaks ≈ 170 nA/µm at ff/125 °C/1.98 V (measured); the DAC switches and drivers alone drew 18.8 µA with EN low. An hvt header (pfet_01v8_hvt, 1000 µm, 0.3 pA/µm off, ≈ 3.5 Ω on) cuts the DAC rail; EN inverters use L = 0.5; the LO-bias divider switch is hvt. Disabled current now 130 nA worst.
* **Gating (WIN).** Needed: the 100 Ω load needs ≈ 5–6 mA of switched tail current at the peak; the dump-steering DAC and the pedestal draw 7–10 mA whenever they run. Gating happens at the steering switches (both off), not at the current-source gates, so VBP (decoupled to VDD by the unit gates + 1.8 pF MIM) never moves and the sources settle in < 0.7 ns (measured below).

## Hand analysis

**Output peak.** One weight unit = 10 base devices × 50 µA = 0.5 mA (measured 0.468 mA tt/27/1.8; 0.361…0.560 mA over PVT, −23 %/+20 %: CLM of the L = 0.5 lvt units and of the nfet reference mirror; IREF held at 20 µA in the bench). Peak signal current 4·Iu = 1.87 mA; tail swing K·4·Iu = 3 × 1.87 = 5.6 mA. The quad steers it to one side; per side the load is R_L ∥ 50 Ω = 299 ∥ 50 = 42.8 Ω (coupling MIM 3.64 pF, corner with 50 + 299 Ω ≈ 125 MHz). Ideal time-domain peak 5.6 mA × 42.8 Ω = 240 mV. Losses η: finite LO switching (sine LO, the quad is linear for |v_LO,diff| < ≈ 0.3 V), the SA pole (≈ 0.3 pF; gm 4–15 mS), the coupling network. Measured η ≈ 0.95 at the best LO phase (227 mV tt) and ≈ 0.65 at the worst phase (156 mV tt, τ = 80 ps). The **worst phase** is the one that puts an LO zero crossing at the envelope maximum: a τ = 80…240 ps pulse is only 0.4…1.2 ns long, one LO period, so the peak depends on phase; I sweep six phases 30° apart (short form) or three 60° apart (full table; measured on the previous netlist that 60° sampling overstates the worst-phase peak by up to 12.7 %, mean 1.8 %: the full table is derated by 0.887 in the summary).

**Tail halved (planted fault).** Pair A then carries 1.5·(Iped + Isig), pair B 3·Iped: differential = 1.5·Isig − 1.5·Iped ≈ 2.8 mA − 0.23 mA = 2.6 mA → 110 mV ideal, × η → 75–105 mV (worst … best phase), and the pedestal imbalance (0.23 mA) leaks LO at −13…−16 dB. Both rows fail.

**DAC weights (Pelgrom).** Weight error of cell k = I_k / (w_k · ΣI/10) − 1; the reference mirror is common and cancels. A cell of n = 10·w base devices has σ(I)/I = σ_b/√n, σ_b = 2σ(Vt)/Vov (+ β term). First sizing (M0 = 5) measured σ = 1.02 % for the weight-1 cells → σ_b ≈ 2.3 % for the lvt pfet 10/0.5 at Vov ≈ 0.35 V (σ(Vt) ≈ 4 mV, A_VT ≈ 9 mV·µm). With M0 = 10: 2.3 %/√10 × √(1 − 1/10) = 0.69 % expected for the weight-1 cells (the normalisation by the sum removes part of their own error), 0.30 % for the weight-4 cell. Measured (40 runs, seed 7): 0.73 / 0.38 / 0.30 / 0.53 / 0.64 %. Spec 2 %: margin 2.7×.

**LO leakage.** Window open, no pulse: each tail carries K·Iped = 0.45 mA; double balance cancels it except for (1) tail mismatch: pedestal sources 3 base devices each (σ ≈ 1.3 % each) and the ×3 mirrors (diode 10.8 µm², tail 32 µm², σ(Vt) ≈ 1.5 / 0.9 mV at gm/I ≈ 15 V⁻¹ → ≈ 2.6 % per side): σ(ΔI) ≈ 4 % × 0.45 mA = 18 µA → (4/π)·18 µA·42.8 Ω ≈ 1.0 mV; (2) quad offset σ(Vos) ≈ 2 mV at 80 µm/0.15 → switching-time skew 0.3 ps → < 0.2 mV. Expected ≈ 1 mV rms, −44 dB under a 156 mV peak; measured rms 1.2–2.1 mV (−38…−42 dB), worst of 40 runs −31 dB. Window closed: no current, only capacitive feedthrough, cancelled by the crossed quad and by the MSBL twin (< −100 dB nominal).

**Supply.** In window: DAC 10·Iu = 4.7 mA + pedestals 0.3 mA + tails 0.9 mA + reference, divider, logic ≈ 6.7 mA (tt; 5.3…7.3 mA over PVT). Idle (EN high, WIN low; DC op): 89 µA at tt (IREF 20 µA + 50 µA pfet diode + 17 µA LO-bias divider). Average at 10 MHz = idle + I_win × (lead + 5τ + lag)/100 ns + pulse charge/100 ns. With the bench's 3 ns lead: ≤ 0.6 mA worst; with a 1 ns lead ≈ 0.3 mA. I ask for **≤ 0.6 mA** of the shaper's 2 mA.

## Benches and how to run them

```
python3 ngspice/rf_run.py short      # CI: tt/27/1.8, ss/125/1.62, ff/-40/1.98; tau 80/240 ps; 6 LO phases; envelope runs (LO static)
python3 ngspice/rf_run.py full       # 27 PVT x 4 tau x (envelope + 3 LO phases) = 432 runs, ~17 min on 8 cores
python3 ngspice/rf_run.py rc         # ll/hh/hl/lh x -40/125 C x 1.62/1.98 V, tau 80 ps (resistor/MIM spread)
python3 ngspice/rf_run.py dac        # DC cell currents over the 27 PVT corners
python3 ngspice/rf_run.py mc --runs 40 --seed 7      # weight error, tt_mm (repeatable: setseed + mc_source)
python3 ngspice/rf_run.py leakmc --runs 40 --seed 7  # LO leakage with mismatch (tt/ss/ff _mm, window open, no pulse)
python3 ngspice/rf_run.py off        # disabled current (EN=0, IREF=0, LO off) over 27 PVT
python3 ngspice/rf_run.py fault      # XMTA halved on a copy of the netlist, short corners
python3 ngspice/rf_run.py winlead    # output peak vs WIN lead time
```
Needs numpy + scipy (Gaussian fit); I used a venv in build/h2. CI note: `short` (84 ngspice runs) + `fault` + `mc` took ≈ 5 min on 8 cores; expect ≈ 20 min on 2 cores — trim `PHASES` to [0, 60, 120] and one τ in CI if needed.

Measurement definitions (all in `rf_run.py`):
* output peak = max |v(OUTP) − v(OUTN)| from D1 rise to 0.8 ns after D5 fall; "worst phase" = minimum over the LO phases run;
* LO leakage = 1 GHz Fourier amplitude of the differential output over 2 ns (two LO periods) with the window open and no pulse (`leak_in`), or with the window closed (`leak_out`), in dB relative to the worst-phase peak of the same PVT/τ;
* envelope = id(XMTA) minus its pedestal, in a run with the LO static (alo = 0), window t0 − 0.5 ns … t0 + 5τ + 1 ns; Gaussian least-squares fit; "fit RMS" = RMS(env − fit)/max(env). Hand figures: the *discrete* 1:2:4:2:1 sigma is 1.095τ, the *continuous* staircase has 1.133τ, and an ideal (zero-rise-time) staircase has a fit RMS of 11.6 % of peak over this window (it would fail the 10 % row by itself; the circuit passes because its edges are finite);
* I_avg = charge drawn from t(WIN rise) − 0.1 ns to t(WIN fall) + 0.5 ns plus the bench idle current for the rest of 100 ns. The bench idle current includes LO start-up transients (≈ 145 µA at tt vs 89 µA DC), so I_avg is pessimistic by ≈ 50 µA.

MEASURED_TABLES

