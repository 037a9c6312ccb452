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

* **WIN** (new input, active high, 1.8 V CMOS): the DAC and the mixer bias run only while WIN is high. It must rise **≥ 0.7 ns before D1 rises** (see the window table) and may fall **≥ 0.6 ns after D5 falls**. With WIN tied to EN the part works, but draws its in-window current (7–10 mA) all the time and breaks the 2 mA budget. A simple source: set by TRIG, cleared by a delayed D5 fall (or by a tap after D5). If the timing block cannot make it, say so and I'll derive it inside from TRIG.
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
 pedestal: 6 base devices -> (switch on while WIN) -> SA, and 6 -> SB
 mixer lower stage: SA -> MDA diode (24 x 3/0.15)  -> XMTA tail (72 x 3/0.15, K = 3) -> quad pair A (MQ1 to XP, MQ2 to XN)
                    SB -> MDB diode (24 x 3/0.15)  -> XMTB tail (72 x 3/0.15)        -> quad pair B (MQ3 to XN, MQ4 to XP)
 quad 4 x (16 x 5/0.15), gates GLP/GLN = LO via MIM + 20.9k to VCM;  loads res_high_po 5.73 x 4 (299 ohm) to VDD
 outstage: XP/XN -> 2 x (30x30) MIM -> OUTP/OUTN ; VDD-VSS decap 4 x (30x30) MIM (7.3 pF)
```

* **Current-mode Gilbert.** The DAC current (envelope + pedestal) is mirrored ×3 into tail A; a matched pedestal is mirrored into tail B. The quad is a standard double-balanced quad with crossed outputs, so every current common to both tails (the pedestal) cancels at the output; only the envelope is up-converted. Keeping the envelope in current form makes it linear by construction (no voltage-driven transconductor to compress the level-4 step); the mirror gain K = 3 is a device-count ratio.
* **Mixer tail device = `XMTA`** (in `gilbert`, `m=72` of nfet 3/0.15). The output is ∝ its multiplier. Planted fault = `m=36` (`rf_run.py fault` edits a copy of the netlist).
* **Pedestal** (300 µA per side into SA/SB, i.e. 0.9 mA per tail) keeps the mirror diodes alive so that the level-1 step does not start from a dead node; it costs LO leakage only through tail mismatch (double balance).
* **Dump into a diode** (MNDUMP, 96 × 3/0.15) instead of VSS: the steering node Xk sits at almost the same voltage whether the cell steers to SA or to DUMP, so the big unit-device drain capacitance is not recharged at every step.
* **Drivers**: D → pass gate → NAND(·, WQ) → signal switch gate; D → inverter → NAND(·, WQ) → dump switch gate (both two stages). The signal-gate NAND has a weak pull-up: the signal switch turns on fast and off slowly, which removed a 30 ps dip between consecutive cells (the pfet switch turns off at 1/3 of its gate swing but on at 2/3). With WQ low (window closed) both switches of every cell are off, so the DAC draws nothing.
* **lvt pfets for the unit devices.** The standard pfet_01v8 at L = 0.5 µm has |Vt| ≈ 0.98 V here (measured), which leaves no headroom at 1.62 V; pfet_01v8_lvt (|Vt| ≈ 0.41 V at L=0.5) gives ≥ 0.3 V across the unit device at 1.62 V. Switches are pfet_01v8 at L = 0.15 (|Vt| ≈ 0.69 V).
* **Gating (WIN).** Needed: the 100 Ω load needs ≈ 5–6 mA of switched tail current at the peak; the dump-steering DAC and the pedestal draw 7–10 mA whenever they run. Gating happens at the steering switches (both off), not at the current-source gates, so VBP (decoupled to VDD by the unit gates + 1.8 pF MIM) never moves and the sources settle in < 0.7 ns (measured below).

## Hand analysis

**Output peak.** Peak signal current into SA: 4·Iu, Iu = 10 base devices × 50 µA = 0.5 mA (measured 0.485 mA tt/27/1.8). Tail swing K·4·Iu = 3 × 1.94 = 5.8 mA. The quad sends it to one side or the other; per side the load is R_L ∥ 50 Ω = 299 ∥ 50 = 42.8 Ω (MIM 3.64 pF ≈ 44 Ω at 1 GHz... no: |Z| = 1/(2π·1 GHz·3.64 pF) = 44 Ω is in series with 50 Ω: the coupling cap is large enough for the envelope spectrum but not free, see η). Ideal peak V = 5.8 mA × 42.8 Ω = 249 mV. Losses η: finite LO switching (sine LO), the SA pole (≈ 0.3 pF, gm 4–15 mS), coupling cap: measured η ≈ 0.9 at the best LO phase, 0.75 at the worst. Worst corner is ss/hot or cold/1.62 V where Iu is −20 % (unit current falls with VDD: CLM of the L = 0.5 lvt units and of the nfet reference mirror).

**Tail halved.** Pair A then carries 1.5·(Iped + Isig), pair B 3·Iped: differential = 1.5·Isig − 1.5·Iped = 0.5 × 5.8 mA − 0.45 mA = 2.46 mA → 105 mV × η ≈ 80–95 mV at the best phase, ≈ 70–80 mV at the worst (tt). Fails the 100 mV row.

**DAC weights (Pelgrom).** Cell weight error = (I_k / (w_k · mean unit)) − 1. The reference mirror is common to all cells and cancels; only the unit devices count. For a cell of n = 10·w base devices, σ(I)/I = σ_b/√n with σ_b = 2·σ(Vt)/Vov (plus β mismatch). Measured on 40 runs with M0 = 5 (first sizing) σ(weight-1 cell) = 1.02 % → σ_b ≈ 2.3 % for the 10/0.5 lvt base device at Vov ≈ 0.35 V (σ(Vt) ≈ 4 mV → A_VT ≈ 9 mV·µm for lvt pfet). With M0 = 10 the hand figure is 2.3 %/√10 × √(1 − 1/10) ≈ 0.69 % for the weight-1 cells (spec 2 %, margin ≈ 2.9×); see MC table for the measured value.

**LO leakage.** With the window open and no pulse, each tail carries 0.9 mA. Double balance cancels it exactly except for (1) tail mismatch: pedestal sources 6 base devices each (σ ≈ 0.94 % each) and the mirrors (diode 10.8 µm², tail 32 µm², σ(Vt) ≈ 1.5/0.9 mV, Vov ≈ 0.2 V → ≈ 1.7 %); σ(ΔI) ≈ 2.5 % × 0.9 mA = 22 µA → fundamental (4/π)·22 µA·42.8 Ω ≈ 1.2 mV, −43 dB below a 180 mV peak; (2) quad offset σ(Vos) ≈ 2 mV → switching-time skew 0.3 ps → < 0.2 mV (−61 dB). Expected ≈ −43 dB at 1σ, −33 dB at 3σ; spec −30 dB. Window closed: no current; only capacitive LO feedthrough, which the crossed quad cancels.

**Supply.** In window: DAC 10·Iu = 4.9 mA + pedestals 0.6 mA + tails 1.8 mA + reference, divider, logic ≈ 7.9 mA (tt). Window length = lead + 5τ + lag ≈ 0.7 + 1.2 + 0.6 = 2.5 ns at τ = 240 ps → 0.2 mA average at 10 MHz, plus idle (EN high, WIN low: IREF diode 20 µA + 50 µA pfet diode + LO-bias divider 16 µA ≈ 90 µA) plus the pulse charge. Budget asked: ≤ 0.5 mA of the shaper's 2 mA.

MEASURED_SECTION
