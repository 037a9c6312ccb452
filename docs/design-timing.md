# Timing and bias half of the shaper (issue 3): design notes

Owner of this part: timing/bias helper. Blocks: `ptat_ref`, `ctbv_bias`, `delay_cell`, `ctbv_line`,
`tapmux`, `pulse_drive`, `ctrl_in`, `ctrl_io`, and the wrapper `ctbv_timing` that the lead instantiates
in `shaper`. Every block is an xschem `.sch` + `.sym` in `xschem/`, drawn from kit symbols
(`sky130_fd_pr/*.sym`) only; no ideal element inside any block. Benches `xschem/tb_*.sch` hold the
ideal sources and include a control script from `ngspice/timing_*.control`.

All numbers below are ngspice 45 simulations of the xschem netlists on this machine; nothing is
extrapolated. Failing rows are marked **FAIL** with the reason.

## 1. Interface (exact subckt pin orders, as netlisted by xschem)

| subckt | pins (in order) | notes |
|---|---|---|
| `ctbv_timing` | `TRIG SEL0 SEL1 EN D1 D2 D3 D4 D5 IREF_DAC EN_I ENB_I VDD VSS` | the whole timing half; `D1..D5` active-high 1.8 V CMOS; `IREF_DAC` **sources** current; `EN_I/ENB_I` = buffered enable for the DAC/mixer to gate their own currents |
| `ctrl_io` | `SEL0 SEL1 EN EN_I ENB_I L0 L1 L2 L3 L0B L1B L2B L3B VDD VSS` | pads side: pulled-down Schmitt inputs; `Lk = EN & (SEL1:SEL0 == k)` one-hot |
| `ctrl_in` | `PIN Z ZB VDD VSS` | long-L nfet pull-down (W 0.42 / L 8) + 6T Schmitt + inverter |
| `ptat_ref` | `EN ENB IREF_DAC PGP NBP VBE VDD VSS` | pnp_05v5 1:8 ΔVbe/R core; `PGP/NBP/VBE` feed `ctbv_bias` |
| `ctbv_bias` | `EN ENB L0 L1 L2 L3 L0B L1B L2B L3B PGP NBP VBE NB0 NB1 NB2 NB3 PB0 PB1 PB2 PB3 VDD VSS` | PTAT + CTAT current per line into `NBk/PBk`; unselected line: `NBk=VDD, PBk=VSS` |
| `ctbv_line` | `IN NB PB T0 T1 T2 T3 T4 T5 VDD VSS` | one instance per setting (`XL80 XL120 XL160 XL240` in `ctbv_timing`), each its own guard ring; 6 taps + 1 dummy cell |
| `delay_cell` | `IN NB PB OUT VDD VSS` | starved inverter (rising tap edge set by the NB starve current) + fast pfet-skewed inverter |
| `tapmux` | `TRIG L0..L3 T0_0..T0_5 T1_0..T1_5 T2_0..T2_5 T3_0..T3_5 I0..I3 T0..T5 TB0..TB5 VDD VSS` | TRIG steered to the selected line only; taps ORed |
| `pulse_drive` | `T0..T5 TB0..TB5 D1..D5 VDD VSS` | `Dk = NOR(TB(k-1), Tk) = T(k-1)·!Tk`, then 2 inverters (last W 2/4) |

`IREF_DAC` is a PMOS current **source** (drain of `MPO`, W 5 / L 1, m = 4), compliance from 0 V to about
VDD − 0.35 V; the DAC helper sinks it into an nfet diode. It is zero when EN is low.

## 2. Topology and hand reasoning

### 2.1 Enable, power gating, control inputs
* `ctrl_in`: pin → nfet pull-down W 0.42 L 8 (gate at VDD; ≈ 80 kΩ small-signal, saturates at a few µA when the
  pin is driven high) → 6-transistor Schmitt (L 0.5 input stack, feedback devices L 0.15) → inverter. A pin left
  open is pulled to 0 V; a pin tied to VDD/2 through 1 MΩ sits at ≈ 70 mV (divider 80 k/1 M), well inside the
  low band, so no input stage rests at its crowbar point.
* `ctrl_io` (always powered): three `ctrl_in` (SEL0, SEL1, EN), four NAND3 + inverters → one-hot `Lk`, `LkB`.
  All its pfets are `pfet_01v8_hvt` (ff/125 °C leakage of a 1 µm `pfet_01v8` is ≈ 0.2 µA, of the hvt ≈ 1 nA).
* `ctbv_timing` puts everything else behind an hvt pfet header (`MPH`, 40 × 5/0.15, gate `ENB_I`) onto a local
  rail `VDDS` with ≈ 3.2 pF MIM decoupling (`CDS`, 4 × 20×20 µm). EN low ⇒ header off ⇒ all static and leakage
  current of the bias, lines, mux and drivers is cut. Inside, EN also parks the cores (PG→VDD, NBO→0).

### 2.2 `ptat_ref`
Classic ΔVbe/R loop made low-voltage with an OTA, because the self-biased (no-OTA) loop needs
Vsg,p + Vgs,n + Vbe ≈ 2.3 V at ss/−40 °C and does not fit 1.62 V.
* Q1 = pnp_05v5 W3.4 m=1 at node A, Q8 = m=8 below R1 (res_high_po_0p35, L 5 ≈ 5.8 kΩ) at node BT; both fed by
  pfets W 5 L 1 m=2 from gate PG.
* OTA: nfet_01v8_lvt pair W 4 L 1 (inputs sit at Vbe = 0.55…0.85 V, lvt keeps the tail in saturation at 125 °C),
  pfet mirror W 2 L 1, tail W 2 L 2 biased from its own PG copy (self-biased), 200 fF MIM on PG.
* Branch current I = ΔVbe/R1 = (kT/q)·ln 8 / R1 = 53.8 mV / 5.8 kΩ ≈ 9.2 µA at 27 °C; `IREF_DAC` = 2 × branch.
* Start-up: weak pfet (W 0.42 L 20, on when enabled) charges node SU; SU turns on `MNS3`, which pulls PG low
  until the OTA tail diode NBO carries current and `MNS2` pulls SU back to 0. Proven by transient with VDD
  and EN ramped from 0 V in 2 µs at every corner (table 4).

### 2.3 `ctbv_bias`: what the delay cells need
Measured first with ideal currents (recipe check): a starved buffer on a *constant* current spreads 1.27–1.47×
over FET/T/V, against 2.1× for a plain chain; PTAT bias made it worse. So the lines need a current that is
flat in temperature: I_line = a·I_PTAT + b·I_CTAT.
* CTAT: second OTA (same cell) forces V(X) = VBE (Q1 emitter of the PTAT core) across R2 (res_high_po_0p35
  L 60 ≈ 65 kΩ): I_CTAT = Vbe/R2 ≈ 11 µA at 27 °C, slope ≈ −0.23 %/K.
* Per line k, unit pfets W 0.625 L 1 from PGP (PTAT unit) and from PGC (CTAT unit) sum into an nfet diode
  (`MNDk`, W 2 L 0.3 × DMk) → `NBk`; a mirror `MNMk` (W 2 L 0.3 × 2) feeds the pfet diode `MPDk` (W 4 L 0.3 × DMk) → `PBk`.
  **Unit counts (PTAT, CTAT, DM) = line80 (86, 73, 2), line120 (13, 26, 1), line160 (4, 20, 1), line240 (3, 11, 1).**
  The stage-1 starve nfet of `delay_cell` is W 4 L 0.3, so it carries 1× the diode current on line80 (DM 2) and
  2× on the other lines (DM 1); the PB branch carries the starve current.
* What changed (issue 3) and why: the old counts (36, 54, 1), (5, 9, 1), (3, 4, 1), (3, 3, 2) fed a cell whose
  delay was mostly un-starved (see 2.4). With the new cell the tap delay is ≈ C·ΔV/I, so every line runs at
  a higher current: line240 went from ≈ 4 µA to ≈ 21 µA of diode current (its starve nfet carries 42 µA at tt/125 °C/1.62 V, 4.6), which
  removes the slow-down at ff/125 °C/1.98 V (whether it was leakage was not verified) and raises gm of the starve
  device; the jitter still fails (4.6). Line80 got DM 2 so that
  its ≈ 0.2 mA (from the supply-current difference between settings 0 and 3) does not push a 2 µm diode to Vgs ≈ 1.4 V, where the L 1 unit pfets left saturation at 1.62 V
  (that compression made line80 slow at low supply). The PTAT:CTAT split of each line started from a fit of the tap
  delay over all 51 corners (scratch in `build/`: delay = f(1/I) per corner from three unit mixes, then a grid
  search of the unit counts for the largest worst-case margin); the final counts were then adjusted by hand from
  runs of a lean bench at 8 extreme corners and checked by the full bench (4.1).
* Bias-line filter (4.6): the units and `MNDk` meet on `NBDk`; `NBk` = `NBDk` through `RFk` (res_high_po_0p35 L 28.5 since session 5, was res_xhigh_po_0p35
  L 4, ≈ 29 kΩ) into `MCNk` (nfet W 5.5 L 15.5 ×2 as MOS cap to VSS); `MNMk` takes the filtered `NBk`. No DC
  current flows in `RFk`, so the line currents do not move; settling after a select change ≤ 0.44 µs (4.6).
* Line switch: when `Lk` is low the diode sources are opened (nfet/pfet series switches) and `NBk` is pulled
  to VDD, `PBk` to VSS: the unselected line becomes a plain static inverter chain with a low input — no
  bias current, no toggling, no floating node.
* Both I_PTAT and I_CTAT scale as 1/R (res_high_po ±14 % in hh/ll); this is the main residual process term.

### 2.4 `delay_cell`, `ctbv_line`
`delay_cell` (same 8 devices and nets as before, sizes changed; see section 8 for the layout consequence): stage 1 = starved inverter pfet starve W 4 L 0.3 (gate PB) – pfet W 2 L 0.15 – nfet W 2 L 0.15 –
nfet starve W 4 L 0.3 (gate NB); stage 2 = fast, pfet-skewed inverter: pfet starve W 40 L 0.3 – pfet W 8 L 0.15 –
nfet W 0.42 L 0.15 – nfet starve W 10 L 0.3. `ctbv_line`: 6 cells (taps T0..T5) + 1 dummy cell so that T5 sees
the same load as T0..T4 (unchanged).

Why (issue 3): the old cell had two equal starved inverters with starve devices 5× the diode, so on line80 the
"starved" current was ≈ 0.3 mA and ≈ 60 of its 80 ps was the intrinsic delay of two inverters, which spreads like a
plain chain (1.94× over the grid). Starved stages that drive each other also see slow input edges, so both
switches conduct during the transition and the delay depends on the overlap window (VDD, Vt) — that made even
line240 spread 1.74×. Only the *rising* tap edge matters (tap delay, and the D edges the DAC uses, are rising
edges of T0..T5), so the new cell sets that edge with one starved discharge and restores a sharp edge right away:
* IN rises (sharp, from the previous cell's stage 2) → stage 1 discharges MID through MNS0 at I_starve;
* stage 2 (W 8 pfet, W 0.42 nfet) has its trip point high (≈ VDD − |Vtp| − a little), so OUT rises once MID has
  fallen by ΔV ≈ 0.5–0.7 V: t_tap ≈ C_MID·ΔV/I_starve + t_stage2, C_MID ≈ 10 fF (mostly the W 8 pfet gate);
* the falling edge (TRIG low, reset) goes through the PB side and is not timed.
Tap polarity and timing meaning are unchanged (T(k) rises one tap after T(k−1)), so `tapmux` and the drivers
see the same interface. Where the spread comes from (line80, an intermediate version of the cell with MP1 W 4,
lean bench = ptat_ref + ctbv_bias + one line + tapmux, tt unless stated): supply 1.62→1.98 V 1.13×,
−40→125 °C 1.03×, res hh vs typ 1.06×, ss vs ff 1.23×. Final max/min over the 51-point grid: 1.58–1.64 for every
line instead of 1.74–1.94 (4.1). Tried and dropped: starve devices at L 1 (worse: more capacitance on the starve
node, 1.93×), narrower MN0/MP0 (1.82×), a weaker stage 2 (MP1 W 2: 1.78×).

### 2.5 `tapmux`, `pulse_drive`
* TRIG → NAND2(TRIG, Lk) → INV → `Ik` (line k input). Only the selected line toggles; TRIG falling resets it.
  TRIG has its own W 0.42 L 8 pull-down.
* Each tap j: NOR4 over the four lines (idle lines are static low) → `TBj`, inverter → `Tj`. Every tap goes
  through identical gates with identical loads (a dummy NOR2 in `pulse_drive` loads TB5 and T0 like the others),
  so the mux adds latency but no interval error.
* `Dk = NOR(TB(k-1), Tk)`: rises one NOR4 delay after T(k-1) (via TB), falls one NOR4+INV delay after Tk; the NOR2
  pfet (W 3.2) is sized so the two paths nearly cancel. Then INV (0.84/1.68) + INV (2/4) drives the DAC gate.


## 3. Corner plan (FET × temperature × supply × resistor/capacitor)
* FET grid: tt/ss/ff × −40/27/125 °C × 1.62/1.8/1.98 V = 27 points, res/cap nominal.
* res_high_po and MIM move only in the kit's ll/hh sections (FETs at tt there). I built combined sections
  (`timing_rccorners.spice`): ss_hh and ff_ll (R high with slow FETs = slowest; R low with fast FETs = fastest,
  the physically worst pairings for delay) at −40/27/125 °C × 1.62/1.98 V (12 points), plus ss_ll and ff_hh at
  −40/125 °C × 1.62/1.98 V (8 points) as cross-checks. Total 47 points per setting.

## 4. Results

### 4.1 Tap delay per setting over PVT (bench `tb_tapdelay`, full chain `ctbv_timing`, 51 points per setting)
Tap delay = (t(T5) − t(T0))/5 at VDD/2 on the muxed taps, TRIG edge 50 ps, D1..D6 loaded with 20 fF each.
Limits: ±30 % of the target (56/84/112/168 … 104/156/208/312 ps). Corner plan: `qushape.sim.corners.full_plan()`
(27 FET points + tt/ss/ff × hh/ll × −40/125 °C × 1.62/1.98 V = 51; the old table had 47, without tt_hh/tt_ll).
Run: `qushape.sim.tapdelay.sweep()` (all four settings per deck, 2 decks in parallel, ≈ 20 min on the shared machine).

| setting | target | tt/27/1.8 | min (corner) | max (corner) | max/min | min vs −30 % | max vs +30 % | FET-only grid min–max | monotonic at every corner |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 80 | 74.9 | 61.1 (ff_ll 125 1.98) | 99.5 (ss_hh -40 1.62) | 1.63 | -23.6 % (pass, margin +6.4 %) | +24.4 % (pass, margin +5.6 %) | 64.2–96.2 | yes |
| 1 | 120 | 112.7 | 92.0 (ff_ll 125 1.98) | 146.7 (ss_hh -40 1.62) | 1.60 | -23.4 % (pass, margin +6.6 %) | +22.3 % (pass, margin +7.7 %) | 98.3–138.6 | yes |
| 2 | 160 | 149.5 | 123.3 (ff_ll -40 1.98) | 194.3 (ss_hh -40 1.62) | 1.58 | -22.9 % (pass, margin +7.1 %) | +21.4 % (pass, margin +8.6 %) | 132.6–182.4 | yes |
| 3 | 240 | 215.6 | 177.4 (ff_ll 125 1.98) | 291.2 (ss_hh -40 1.62) | 1.64 | -26.1 % (pass, margin +3.9 %) | +21.3 % (pass, margin +8.7 %) | 192.3–272.2 | yes |

Monotonic across settings (tap0 < tap1 < tap2 < tap3) at every one of the 51 points: yes.
Intervals at tt (ps): set0 74.5/74.8/74.9/75.0/75.0; set1 112.1/112.5/112.6/113.0/113.2; set2 148.5/148.9/149.6/150.1/150.6; set3 213.8/214.0/215.5/216.8/218.0.
Worst deviation of any interval from its line's mean over all points: 1.3 / 1.1 / 1.3 / 1.7 % for settings 0..3.

**What changed (issue 3).** New `delay_cell` (2.4: one starved discharge per tap + a sharp, skewed second stage)
and new per-line unit counts (2.3). Old → new worst-case: setting 0 +47.0 % → +24.4 % (max), setting 2 +33.1 % → +21.4 %, setting 3 +54.1 % → +21.3 %; setting 1 margins −29.3/+27.5 % → -23.4 %/+22.3 %. Max/min is now 1.58–1.64 for every line (was 1.74–1.94), so all four fit ±30 % (≤ 1.86 if centred).
The ff/125 °C/1.98 V slow-down of line240 (369.8 ps) is gone: its diode current is now ≈ 5× higher.
Taps are in order inside every line at every point (all intervals > 0) and the intervals are even (line above).
Setting 0 rows come from a setting-0-only re-run of the same bench on all 51 points after line80 was re-centred
from (82, 70) to (86, 73) units (the other settings are unchanged, from the full run just before). Smallest margin:
setting 3 at ff_ll/125 °C/1.98 V (3.9 %); one CTAT unit less on line240 (11 → 10) is too coarse a step (≈ +8 % delay).
TRIG→T0 latency at tt: 223/264/303/376 ps for settings 0..3 (the first cell of each line plus the mux).

### 4.2 D1..D6 drive edges (for the DAC)
`pulse_drive` now passes tap edges (Dj = T(j−1) through an inverter and `dbuf`, T-DRIVE's blocks), so the
bench measures the interval between the rising edges of D(j) and D(j+1) instead of pulse widths. Each should equal the tap delay:

| setting | tt tap | tt D1→D2 … D5→D6 intervals | worst abs(D interval − tap) over grid (corner) |
|---|---|---|---|
| 0 | 74.9 | 74.9/75.0/75.0/75.0/74.8 | 0.8 ps (ff_hh -40 1.62) |
| 1 | 112.7 | 112.4/112.5/112.7/113.0/113.2 | 1.2 ps (ff_hh -40 1.62) |
| 2 | 149.5 | 148.7/149.0/149.6/150.2/150.6 | 1.8 ps (ff_hh -40 1.98) |
| 3 | 215.6 | 213.8/214.0/215.6/216.9/218.0 | 3.7 ps (ff_hh -40 1.98) |

Every D interval is within 1.7 % (3.7 ps, setting 3) of its line's mean tap delay at every point of the grid.

### 4.3 PTAT reference `IREF_DAC` (bench `tb_ptat`, VDD and EN ramped 0 → VDD in 2 µs)
Current **sourced** by `IREF_DAC` into 0.7 V, µA:

| T (°C) | tt 1.62/1.8/1.98 V | ss 1.62/1.8/1.98 V | ff 1.62/1.8/1.98 V |
|---|---|---|---|
| -40 | 14.62/14.66/14.66 | 15.11/15.14/15.14 | 14.12/14.17/14.17 |
| 27 | 18.43/18.44/18.44 | 19.03/19.04/19.04 | 17.82/17.83/17.83 |
| 125 | 23.05/23.08/23.10 | 23.77/23.81/23.83 | 22.28/22.31/22.32 |

| corner | −40 °C 1.62/1.98 V | 27 °C 1.62/1.98 V | 125 °C 1.62/1.98 V |
|---|---|---|---|
| ss_hh | 13.29/13.31 | 16.73/16.74 | 20.91/20.96 |
| ff_ll | 16.51/16.60 | 20.87/20.89 | 26.08/26.14 |
| ss_ll | 17.69/17.73 | –/– | 27.80/27.89 |
| ff_hh | 12.41/12.46 | –/– | 19.59/19.62 |

All 47 points started (IREF_DAC > 5 µA at 10 µs after the ramp; max drift between 5 µs and 10 µs = 2.8e-06). Range 12.41–27.89 µA. Static VDD current of the timing half (enabled, setting 0 selected, TRIG idle): 233–380 µA.


27 °C tt nominal: **18.44 µA sourced** (target 10–50 µA). PTAT slope: 14.6 → 23.1 µA from −40 to 125 °C
(ratio 1.58; pure T ratio 1.71, the rest is the res_high_po temperature coefficient). Supply sensitivity
< 0.3 % over 1.62–1.98 V. Resistor corner: ±10 % (hh/ll).

Re-checked after the issue-3 bias change (86+13+4+3 PTAT and 73+26+20+11 CTAT unit gates now hang on PGP/PGC,
was 47/70): same 2 µs ramp at tt, ss_hh −40 °C 1.62 V, ff_ll 125 °C 1.98 V, ff_hh −40 °C 1.62 V, ss_ll 125 °C 1.98 V,
ss −40 °C 1.62 V: `IREF_DAC` = 18.44/13.28/26.14/12.40/27.89/15.11 µA at 10 µs, drift 5→10 µs = 0 at all six
(identical to the table above: the extra gate load only slows nothing that is timed).

### 4.4 Selects undriven (bench `tb_float_sel`, EN high, TRIG at 10 MHz, 200 ns)
| corner | (a) pin floating (pull-down + gate only, starts at VDD/2): avg VDD current / pin voltage at 200 ns | (b) pin to VDD/2 through 1 MΩ: avg current / pin voltage |
|---|---|---|
| tt_nn 27 °C 1.8 V | 282 µA / 2.5 µV | 311 µA / 67 mV |
| ff_nn 125 °C 1.98 V | 323 µA / 3.5 µV | 350 µA / 86 mV |
| ss_nn -40 °C 1.62 V | 215 µA / 1.7 µV | 258 µA / 58 mV |
| ff_nn -40 °C 1.98 V | 319 µA / 1.2 µV | 328 µA / 43 mV |

Both cases stay at the normal operating current (≈ 0.2–0.35 mA, all of it the enabled bias + switching); the
limit is 2 mA: margin ≥ 5.7×. Instantaneous peaks of 1.8–3.1 mA occur only on TRIG edges (switching transients, present with driven
selects as well). The 1 MΩ case settles at 43–86 mV, far below the Schmitt low threshold.

### 4.5 Disabled current (bench `tb_disabled`, EN undriven, TRIG low, 47 points)
Worst VDD current of the timing half: **20.5 nA** (ff, 125 °C, 1.98 V) with SEL low; with SEL driven high:
**0.300 µA at ss/125 °C/1.98 V** (23 nA at ss/125 °C/1.8 V; not explained yet — exactly at the 0.3 µA budget,
margin 0 %). The pre-header version drew 20.5 µA at ff/125 °C, all of it pfet subthreshold leakage
(≈ 0.2 µA per µm of `pfet_01v8` at ff/125 °C/1.98 V), hence the hvt header and hvt control logic.

Re-checked after the issue-3 changes (EN undriven, TRIG low): 20.1 nA (ff, 125 °C, 1.98 V, SEL low), 18.2 nA
(SEL high); ss 125 °C 1.98 V: 2.7 nA / 0.300 µA (the unexplained SEL-high reading is unchanged); tt: 0.13 nA.
The new bias units sit behind the header like the old ones, so the disabled current does not move.

### 4.6 Jitter (bench `tb_jitter`, line240 = slowest line, tt, 125 °C, 1.62 V)
What sets a rising tap edge in the new cell is the stage-1 discharge of MID by the starve nfet MNS0 with IN
already high (2.4), so the noise that matters is the drain-current noise into MID during that ramp.
* `.noise` (`ngspice/timing_noise.spice`): a copy of stage 1 with IN = VDD and MID held by a 0 V-referenced
  source at the stage-2 trip voltage (1.011 V, found by a DC sweep of a real `delay_cell`); a CCVS turns the
  current through that source into the output, so `onoise` is the noise current in A/√Hz. Line240 bias from the
  real `ptat_ref` + `ctbv_bias`, the whole idle `ctbv_line` on NB3/PB3 as load. MNS0 at that point: I_D = 42.1 µA,
  gm = 0.416 mS (old cell: ≈ 10 µA). Two copies: A on the real NB3, B on a noiseless source at the same voltage:

  | f | total (A) | local (B: MNS0 + MN0) | shared bias-line part √(A² − B²) |
  |---|---|---|---|
  | 10 MHz | 14.50 pA/√Hz | 7.42 pA/√Hz | 12.45 pA/√Hz |
  | 100 MHz | 7.48 | 4.89 | 5.65 |
  | 1 GHz | 4.46 | 4.41 | 0.69 |

  Flicker dominates below ≈ 1 GHz; the shared part (PTAT/CTAT unit pfets W 0.625 L 1, diode, OTA) is rolled off
  by the NB node above ≈ 100 MHz.
* trnoise sizing: each current noise is moved to the gate of the starve device as a series voltage
  v_n = i_n/gm (same drain current), and `trnoise(NA NT 0 0)` has one-sided PSD 2·NA²·NT. With the 10 MHz
  densities taken as white up to 1/(2·NT) (conservative: the spectra fall above 10 MHz), NT = 1 ps:
  local v_n = 7.42 p/0.416 m = 17.9 nV/√Hz, one per cell in series with its NB pin (independent);
  shared v_n = 12.45 p/0.416 m = 29.9 nV/√Hz, one for the whole line in series with NB3 (correlated, as it is
  physically). Each series voltage is a trnoise current through a resistor (NB pins draw no current; R times the
  gate capacitance puts the pole above 0.6 GHz): NA = v_n/(R·√(2·NT)) → 12.6 µA through 1 kΩ per cell,
  212 µA through 100 Ω for the line. (A trnoise *voltage* source with amplitude 0, as the noiseless reference
  needs, stops the transient at the first edge in ngspice 45; the current form runs; trnoise takes no `{param}`,
  so the numbers are written in `tb_jitter`.)
* Transient: 20 TRIG-like edges 5 ns apart into the line (7 cells), 1 ps step, `setseed 7`; jitter = rms over the
  edges of (noisy − noiseless) T5 time, the noiseless run being the same deck with every trnoise amplitude set to 0
  (its T5 settles by a few ps over the first edges, which this cancels). T5 − IN = 1.163 ns (noiseless).
  **Result: 3.57 ps rms over 20 edges (4.02 ps over the last 10) — FAILS the 2 ps limit** (old cell: 3.5 ps at
  27 °C; 20 edges give ±16 % on σ). A first run with trnoise *voltage* sources in series with NB (same NA in volts,
  noiseless reference without any trnoise) gave 3.08 ps (2.59 over the last 10) and T5 − IN = 1.213 ns; the 50 ps
  shift is presumably the 1 kΩ per NB pin, which isolates each cell's gate kick-back from the shared NB line
  (not checked). Both
  fail by the same margin.
* The text above is the state before the bias-line filter (3.57 ps). "Shared noise dominates" was an estimate by
  the amplitudes; the decomposition below (separate runs) shows it does not.

**Bias-line filter (issue: jitter; `ctbv_bias`, 2.3).** Per line the diode node is now `NBDk`, and `NBk` is
`NBDk` through `RFk` (res_xhigh_po_0p35 L 4, ≈ 29 kΩ, flat over T) into a MOS capacitor `MCNk` (nfet_01v8 W 5.5
L 15.5 ×2 = 171 µm², gate on NBk, S/D/B on VSS, ≈ 1.4 pF). Pole ≈ (29 k + 1/gm_diode)·C ≈ 3 MHz on line240.
Also considered (`.noise` at tt/125 °C/1.62 V, shared part at 10 MHz, pA/√Hz): none 12.44; MOS cap alone on
NB3 (nfet W 10 L 10 ×10, 1000 µm²) 4.39; 29 k + 180 µm² 3.48; 15 k + 360 µm² 3.81; chosen 29 k + 171 µm² **3.63**.
The RC gives the same filtering as the pure MOS cap at 1/6 of the area (the 29 kΩ adds 4kTR noise, filtered by
the same pole; the gate cap adds none). Larger PTAT/CTAT units were not done: the filter acts on every shared
source (units, diode, OTA) at once, and longer units would move the line currents (refit of 4.1).
`MNMk` (PB mirror) takes the filtered NBk, so PB is filtered too (180 µm² variant): v(PB3) noise at 10 MHz 67.5 → 39.8 nV/√Hz
(NB3: 30.8 → 8.8 nV/√Hz; at 1 MHz NB3 63 → 60 nV/√Hz, below the pole nothing changes). No cap on PB: a pfet
cap would go into the pfet row, which sets the width of the timing half; PB acts on the untimed falling edge
and on stage 2 (W 40 starve, not limiting), and the bench injects no PB noise (as before).
* Select settling (measured on the 180 µm² MOS-cap variant, W 7.5 L 12 ×2, same RF; the final 171 µm² settles
  slightly faster; tt/125 °C/1.62 V and ss/−40 °C/1.62 V, L0 → L3 at t0, line80 and line240 loaded by a
  `ctbv_line` each): NB3 within 1 mV of its final value 0.36 µs after the select edge (0.5 mV: 0.40 µs), PB3
  within 0.5 mV after 0.44 µs (ss/−40 °C: 0.36/0.39/0.43 µs); without the filter 0.12/0.15/0.19 µs
  (the remaining tail there is the PTAT/CTAT loops). 1 mV on NB3 ≈ 1 % of delay (gm/I ≈ 10 /V).
* Tap delay with the filter (`qushape sim corners --rows tap_delay --short`: tt/27 °C/1.8 V, ss_hh/−40 °C/1.62 V,
  ff_ll/−40 °C/1.98 V, ff_ll/125 °C/1.98 V), ps: setting 0 61.1–99.4 (−23.6/+24.2 %), setting 1 93.3–147.4
  (−22.3/+22.8 %), setting 2 125.4–195.8 (−21.6/+22.4 %), setting 3 185.7–294.7 (−22.6/+22.8 %); tt 74.8/113.8/
  152.0/221.2 (was 74.9/112.7/149.5/215.6). All pass ±30 %; the lines are ≈ 1–3 % slower (NB no longer kicked
  by the cells' gates), setting 3's low side gained margin (177.4 → 185.7 ps at ff_ll/125 °C/1.98 V). Only these
  4 corners were re-run, not the 51-point grid of 4.1.
* Layout cost: `ctbv_bias` 101.7 × 51.0 → 111.7 × 61.6 µm (four RF in the resistor row, four MCN stacks in the
  nfet row); `ctbv_timing` 304 × 138 → 311 × 149 µm; whole shaper 0.1305 → **0.1369 mm²** (limit 0.1, was
  already over). DRC 0 (KLayout + Magic), rings ok, LVS "Circuits match uniquely" on the whole shaper. Two
  router bugs the new geometry exposed were fixed: the met5 router let two same-net via4 pads on one track sit
  0.3 apart (via4 cuts 0.795 apart, via4.2 needs 0.8: now 0.4), and the top router excused a riser 0.2 µm
  beside the pin pad its own jog lands on (m4.2 notch: now checked box by box). `logic_rows` keeps a resistor's
  met1 end jog 0.14 µm from the previous resistor's end.
* Bench: `scripts/jitter_noise.py --write` runs this `.noise` deck and writes the two trnoise amplitudes into
  `tb_jitter.sch` (same sizing as above): shared 212 µA → **61.7 µA** (v_n 29.9 → 8.7 nV/√Hz), local
  unchanged 12.6 µA. MNS0: 42.15 µA, gm 0.416 mS (unchanged).
* **Result (tt/125 °C/1.62 V, `qushape sim corners --rows jitter`): 3.48 ps rms over 20 edges (3.59 over the
  last 10) — still FAILS ≤ 2 ps.** T5 − IN = 1.200 ns (was 1.163). tt/27 °C/1.8 V (amplitudes from `.noise`
  there: shared 184.7 → 54.1 µA, local 11.5 µA): **2.90 ps** (fails; MNS0 48.8 µA, gm 0.530 mS there).
* Decomposition (same deck and seed, R 29 k + 180 µm² version, its noiseless reference): all sources 3.31 ps;
  **local (per-cell) sources only 2.90 ps**; shared only 1.23 ps; all amplitudes × 10⁻³ 0.005 ps (numerical
  floor). So the per-cell noise of MNS0 + MN0 alone exceeds 2 ps in this bench; the filter cannot fix the row.
  A cross-check by hand: at 42 µA a tap discharges Q = C_MID·ΔV ≈ 6–8 fC; the white part (4.4 pA/√Hz at 1 GHz,
  ≈ shot noise 2qI) over a ≈ 190 ps discharge gives ≈ 0.5 % of Q, ≈ 0.9 ps per tap, ≈ 2.2 ps over the six
  taps of line240: that is a property of the cell (charge per tap), owned by `delay_cell`.
  The bench also over-states the local part: it takes the 10 MHz density (7.43 pA/√Hz, flicker) as white, while
  above 100 MHz — the band a 190 ps discharge integrates — it is 4.4–4.9 pA/√Hz. Next steps (not mine):
  more charge per tap in `delay_cell` (C_MID and I_starve both ×k: jitter / √k at the same delay, k× current),
  and a two-part bench model (white at the GHz density + trnoise 1/f part fitted to the `.noise` spectrum).

### 4.7 Supply current (informative)
Static, enabled, TRIG idle, setting 0 selected (bench `tb_ptat`, 6 corners: tt, ss_hh −40 °C 1.62 V, ff_ll 125 °C 1.98 V,
ff_hh −40 °C 1.62 V, ss_ll 125 °C 1.98 V, ss −40 °C 1.62 V): 360–661 µA (was 233–380 µA): line80 now runs
≈ 0.2 mA in its diode and the same in its PB branch. Average over the TRIG window of `tb_tapdelay` at tt
(setting 0..3): 643/378/318/271 µA (was 479/296/280/276); worst 831 µA (setting 0, ff_ll 125 °C 1.98 V).
This is the price of a starved-dominated 80 ps line; the 2 mA budget row should be re-checked on the whole
shaper (`qushape sim corners`), where it had 0.55 mA by hand.

### 4.8 Operating point at ss/hh −40 °C 1.62 V: a spurious DC solution, not a second operating point (session 5)
Symptom (session 4): the whole-shaper pulse bench stopped at 65–80 ps (timestep too small) for settings 1 and 3;
the `.op` had NB3 = −376 V, NBD3 = 2.40 V. Diagnosis (scratch decks in `build/dbg/`, same netlist, setting 3):

| how the DC point was found | NB3 | NBD3 | VDDS |
|---|---|---|---|
| default `.op` (direct Newton fails, dynamic gmin stepping) | −375.9 V | 2.398 V | 1.580 V |
| `.options gminsteps=20` (spice3 gmin stepping) | −375.9 V | 2.398 V | 1.580 V |
| `.options gminsteps=0` (source stepping) | 0.797 V | 0.797 V | 1.617 V |
| transient, VDD 0 → 1.62 V in 2 µs from all nodes at 0 (EN/SEL tied to 1.62 V, no LO, no TRIG), at 4 µs | 0.797 V | 0.797 V | 1.617 V |
| bias loop alone (ptat_ref + ctbv_bias + 4 lines), default `.op` | 0.797 V | 0.797 V | – |
| bias loop alone, DC sweep of VDD 0 → 1.62 V (EN, L3 follow VDD) | smooth, 0.797 V at 1.62 V, but **−376 V at the single point VDD = 0.40 V** (NBD3 1.48 V) | | |

What holds the −376 V point up (device currents at that solution): NB3 has no DC path but the filter resistor RF3
(it drives only gates, the MOS cap MCN3 and the drain of the off pull-up MPU3). The res_xhigh_po model's body
resistance is `rbody·(1 − bp2 + bp2·sqrt(1 + (bq2·|V|·Efac)²))` with bp2 = −0.1228: it falls to zero at ≈ 63 V across
an L 4 device and is negative beyond (a fit of the voltage coefficient, valid for a few volts). At the spurious
point RF3 has 378.8 V across its body and carries 2.2 mA *uphill* from NB3 into NBD3, where the diode MND3 sinks it
at Vgs = 2.4 V; the 2 mA come from MPU3 (gate high, "off"), which conducts 1.94 mA by DIBL at Vsd = 377 V
(BSIM4 Vth −41.5 V). Both are model extrapolations; nothing physical can put 377 V on a 1.62 V chip. So: one
operating point (source stepping, the DC sweep at every other supply value and the supply-ramp transient all land
on NB3 = 0.797 V), and a spurious solution of the model equations that Newton/gmin stepping can fall into. It is
not a start-up problem, and no branch is out of saturation at the real point. The session-4 bisection (new bias +
new cell) only moved the Newton path.

Fix: `RFk` is now res_high_po_0p35 L 28.5 (29.32 kΩ at tt 27 °C against 29.28 kΩ before; 31.4 against 33.7 kΩ at
ss_hh −40 °C), whose model is linear, so the filter resistor can no longer act as a source. No `.nodeset`/`.ic`.
Tried first and dropped: a junction clamp on NBk (an off nfet W 0.42 L 1 with its drain on NBk): the default `.op`
then found the real point at setting 3, but the pulse deck's `.op` found another spurious point (NB3 = −38.7 V,
VDDS = 2.72 V, 86 mA through the RF3 heads): a resistor model with a negative-resistance branch can feed any
clamp. After the fix: `.op` of the whole shaper at all 51 corners × 4 settings (204 points): no node outside
[−0.3 V, VDD + 0.3 V], NBk of the selected line inside (0.3 V, VDD) at every point. Whole-shaper pulse
(`tb_shaper_pulse`, LO 0°) at ss/hh −40 °C 1.62 V now runs for every setting:

| setting | tau (ps) | peak (mV) | fit RMS (%) | sigma/tau | verdict |
|---|---|---|---|---|---|
| 0 | 94.6 | 76.4 | 10.83 | 0.937 | FAIL peak, fit, sigma (unchanged, known fail) |
| 1 | 147.8 | 95.3 | 10.66 | 1.338 | FAIL peak, fit, sigma (was: transient stopped; not a CI case) |
| 2 | 203.0 | 123.1 | 12.51 | 1.043 | FAIL fit, sigma (not a CI case) |
| 3 | 312.8 | 142.0 | 9.36 | 1.172 | PASS (was: transient stopped) |

Layout cost: the four L 28.5 resistors widened `ctbv_bias` from 112 to 210 µm in one resistor row; the logic-row
builder now wraps resistors into rows no wider than the pfet ring (`res_wrap` in `layout/ctbv_bias.yaml`):
108 × 68 µm (was 112 × 62). `tests/test_layout_timing.py`: 11 passed (DRC 0 on both decks, LVS match, rings).
Whole shaper (`qushape layout`, `drc`, `lvs`): timing block 308 × 129 µm (was 311 × 123), top bbox 346.4 × 336.4 µm =
0.1165 mm² (was 0.1176 mm², still over the 0.1 mm² row), DRC 0 on both decks, rings ok, LVS "Circuits match uniquely".
Extracted view after it (`tests/test_extracted.py`, tt setting 1; the run ended before its schematic pair, figures
re-read from the extracted I/Q pair): tau 133.5 ps, sigma 205 ps, fit 18.0 %, peak 188 mV: the envelope still fails
as in its known-fail entry (session 4: sigma 183 ps, 20 %); not re-diagnosed here.
Noise: the xhigh_po body resistor is a behavioural (voltage-dependent) element, which ngspice treats as
noiseless, so the old `.noise` had no thermal noise of RFk at all (checked: `.noise` of each resistor into 1 fF at
1 kHz, tt 27 °C: xhigh_po L 4 gives 1.9 nV/√Hz, only its two head resistors; high_po L 28.5 gives 22.0 nV/√Hz =
√(4kT·29.3 kΩ)). With res_high_po the shared bias-line noise at
10 MHz is 15.76 pA/√Hz (was 9.92 with the same netlist and xhigh_po), so the shared trnoise source went from
31.6 (32.7 written) to 50.2 µA; local 4.78 µA (unchanged). `scripts/jitter_noise.py --write`.

### 4.9 Reset of the line and a valid jitter figure (session 5)
The "raw edge scatter 59 ns" of session 4 was `np.std` of the absolute T5 edge times, i.e. of a 10 ns grid over
20 edges (10 ns × std(0..19) = 59.2 ns), not missed triggers. `qushape.sim.benches.jitter` now reports the scatter
of the noisy edges about the trigger grid and fails outright when an edge sits more than a quarter period off its
slot (a trigger the line missed); the period is read from the bench's VIN source.

Reset time (line-3 bias from the real `ptat_ref` + `ctbv_bias`, the 7 cells of `tb_jitter` without noise sources,
tt 125 °C 1.62 V, IN high 5 ns / period 10 ns; reset = IN fall to T5 fall at VDD/2; forward = first T5 rise):

| cell change (one deck each) | reset IN↓ → T5↓ | forward IN↑ → T5↑ (6 cells) |
|---|---|---|
| as built (MN1 1/0.15, MNS1 10/0.3, MP0 4/0.15, MPS0 8/0.15) | 4.88 ns (T0: 0.71 ns) | 0.915 ns |
| MN1 W 4 | 5.01 ns | 1.074 ns |
| MNS1 L 0.15 | 4.16 ns | 0.897 ns |
| MP0 W 8 | 4.91 ns | 1.081 ns |
| MNS1 L 0.15 + MPS0 W 10 | 3.86 ns | 0.895 ns |
| MNS1 L 0.15 + PB mirror MNM3 ×2 | 3.76 ns | 0.870 ns |
| MN1 W 4 + MNS1 L 0.15 + MP0 W 8 | 3.89 ns | 1.222 ns |

Per cell the reset is ≈ 0.3 ns of MID rise (PB-starved MPS0) plus ≈ 0.45 ns of OUT fall (NB-starved MNS1). A wider
MN1 or MP0 only loads MID/IN: the forward edge slows by 27 ps/tap and the reset does not improve. MNS1 at L 0.15
is the cheap one (−0.7 ns, forward unchanged), but the reset is not a problem of the shaper: TRIG is low for
≈ 93 ns of its 100 ns period, and in `tb_jitter` (5 ns low) the noiseless T5 edges land on their slots within
4.9 ps p-p (a settling of the first edges, cancelled by the noisy − noiseless difference). So the cell was not
changed (a device change also moves the hand floor plan, the extracted line and the noise sizing).

Jitter, tt 125 °C 1.62 V (`qushape sim corners --rows jitter --jobs 2`, trnoise re-sized from `.noise` with
the res_high_po filter, 4.8): **0.73 ps rms** over 20 edges (noisy − noiseless; ±16 % for 20 edges), all 20
T5 edges on their trigger slots; noisy edges about the grid 1.38 ps rms (includes the deterministic drift);
T5 − IN = 0.914 ns. Limit 2 ps: passes. (Session 4's 3.48 ps was measured on the earlier cell, before the MOS cap
and the 8× starve device.)

### 4.10 Tap delay re-measured on the full grid (session 5: session-4 cell and bias, res_high_po filter)
`qushape.sim.tapdelay.sweep()` on all 51 points (2 decks in parallel, 8 min); every deck ran (the session-4 hang
at ss/hh −40 °C was on the PTAT-1 bias, not re-tried). The filter resistor carries no DC current, so this is the
session-4 cell and bias as they are (ss/hh −40 °C 1.62 V setting 3: 311.3 ps, as session 4 measured).

| setting | target | tt 27 °C 1.8 V | min (corner) | max (corner) | max/min | verdict |
|---|---|---|---|---|---|---|
| 0 | 80 | 68.1 | 52.8 (ff/ll −40 1.98), −34.0 % | 92.2 (ss/hh −40 1.62), +15.3 % | 1.75 | **FAIL** at 4 fast 1.98 V corners |
| 1 | 120 | 111.1 | 83.9 (ff/ll 125 1.98), −30.1 % | 145.7 (ss/hh −40 1.62), +21.4 % | 1.74 | **FAIL** at ff/ll 125 1.98 |
| 2 | 160 | 150.2 | 110.7 (ff/ll 125 1.98), −30.8 % | 201.7 (ss/hh −40 1.62), +26.0 % | 1.82 | **FAIL** at ff/ll 125 1.98 |
| 3 | 240 | 213.7 | 145.1 (ff/ll 125 1.98), −39.5 % | 311.3 (ss/hh −40 1.62), +29.7 % | 2.15 | **FAIL** at 5 hot 1.8/1.98 V corners |

Monotonic across settings at all 51 points. Settings 0–2 spread 1.74–1.82× (±30 % allows 1.86× if centred):
re-centring line 0 by ≈ +9 % would fit it; setting 3 (2.15×) cannot be fixed by centring — its delay falls with
temperature at the fast corners, so line 3 needs a current that falls faster with temperature (more CTAT than
the 5/18 units, or a cell with less |Vtp| dependence). Not changed this session (item 3 of the brief, no time).

### 4.11 A repeatable jitter figure: trrandom sources (session 6, issue 11)
The jitter row ran three times on the same deck with `setseed 7` and read 0.65, 0.84 and 0.51 ps (10 edges):
ngspice draws `trnoise` white noise from a pool it seeds from the process id before the deck is read, and no
`setseed`, `set rndseed` or `.option seed` reaches it (checked here: two runs of the first three edges differed by
up to 1.3 ps with each of the three). `trrandom(2 TS 0 SIGMA 0)` draws a Gaussian from the generator `setseed`
seeds and holds it for TS; its one-sided PSD below 1/(2 TS) is 2 SIGMA^2 TS, the same as `trnoise(SIGMA TS 0 0)`,
so the eight sources of `xschem/tb_jitter.sch` keep their .noise-derived amplitudes (4.78 uA per cell, 50.2 uA
shared, TS 1 ps) as trrandom sources. Two runs now give the same edges to the femtosecond. The spec row's
"trnoise source sized from .noise" is kept in its meaning: a transient noise source sized from `.noise`.
The CI gate runs the first 10 of the 20 triggers (spec `gate.jitter_edges`; ~2.3 s of one core per ns of
record at 1 ps steps); the full corner run keeps 20.

**Noise held 5 ps (2026-12-17, CI time).** Each source's hold time TS sets how fine the transient must step
(one breakpoint per TS): at 1 ps the two 10-edge gate runs took 463 + 440 s of one core. Each source reaches its
gate through 1 kohm into the cell's starve gates (~35 fF: pole ~4.5 GHz), so noise above a few GHz never reaches
the timing node; held 5 ps (white to 100 GHz, SIGMA scaled by 1/sqrt(5) to keep the PSD: 2.137 uA per cell,
22.45 uA shared, written by `scripts/jitter_noise.py --write`) the gate keeps atan(100/4.5)/(pi/2) = 97 % of the
power (sigma -1.5 %). Measured, 10 edges, seed 7: 0.752 ps in 163 + 158 s against 0.783 ps at 1 ps (other draws,
so the two differ by the 10-edge sampling too); a 10 ps hold read 0.534 ps (131 + 127 s) and was not taken.

## 5. Device sizes (µm, W/L, m)
| block | devices |
|---|---|
| delay_cell | stage 1: starve P 4/0.3, P 2/0.15, N 2/0.15, starve N 4/0.3; stage 2: starve P 40/0.3, P 8/0.15, N 0.42/0.15, starve N 10/0.3 |
| ptat_ref | Q1 pnp_05v5 W3p40 m=1, Q8 m=8; R1 res_high_po_0p35 L 5; MPA/MPB 5/1 m2; OTA N-lvt 4/1, P 2/1, tail 2/2; MP6 5/1; MN7 2/2; CC MIM 10×10; start-up P 0.42/20, N 1/1, N 0.42/1, N 0.42/0.15; enable P/N 0.42/0.15; MPO 5/1 m4 |
| ctbv_bias | CTAT OTA as above; MPC 5/1 m2; R2 res_high_po_0p35 L 60; CC MIM 10×10; per line: MPP 0.625/1 m=86/13/4/3, MPQ 0.625/1 m=73/26/20/11, MND 2/0.3 m=DM, MNM 2/0.3 m=2, MPD 4/0.3 m=DM (DM = 2,1,1,1), switches N 4/0.15, P 8/0.15, pull-up P 0.42/0.15; filter RF res_high_po_0p35 L 28.5 (was res_xhigh_po_0p35 L 4, see 4.8), MCN nfet 5.5/15.5 m=2 (MOS cap) |
| ctrl_in | pull-down N 0.42/8; Schmitt N 0.42/0.5 ×2, N 0.42/0.15 feedback, P-hvt 0.42/0.5 ×2, P-hvt 0.42/0.15; INV N 0.42 / P-hvt 0.84 |
| ctrl_io | 3 × ctrl_in; NAND3 N 1.26 / P-hvt 0.84; INV N 0.42 / P-hvt 0.84 |
| tapmux | TRIG pull-down N 0.42/8; NAND2 N 1/ P 1; INV 1/2; NOR4 N 2.52 (0.84 until session 5, sized for the 62-67 fF extracted TB routes, docs/extraction.md) / P 1.26; INV 0.84/1.68 |
| pulse_drive | NOR2 N 0.84 / P 3.2; INV 0.84/1.68; INV 2/4; dummy NOR2 (earlier form; the current schematic is one INV per tap, 4.5/9 since session 5, was 1.5/3; dbuf D stage m 3/4/6/6/4/3, was 1/3/6/6/3/1) |
| ctbv_timing | header P-hvt 5/0.15 m=40 (gate ENB_I); decoupling MIM 20×20 m=4 (≈ 3.2 pF) on VDDS |


## 6. Benches and how to run them

| bench (xschem) | control script | measures | short form (CI) | full form |
|---|---|---|---|---|
| `tb_tapdelay.sch` | `ngspice/timing_tapdelay.control` | tap delay per setting (mean T0→T5 / 5), each interval, D1→D6 edge intervals, TRIG→T0 latency, supply current; all 4 settings in one run (sweep: `qushape.sim.tapdelay.sweep`) | tt 27 °C 1.8 V; ss −40 °C 1.62 V; ff −40 °C 1.98 V (the measured extremes) | 27 FET points + 20 R/C points (section 3) |
| `tb_ptat.sch` | `ngspice/timing_ptat.control` | `IREF_DAC` at 10 µs after VDD/EN ramp 0→V in 2 µs (start-up), drift 5→10 µs, static supply current | same three corners | same 47 points |
| `tb_float_sel.sch` | `ngspice/timing_float_sel.control` | supply current with SEL0/SEL1 undriven: (a) pin = pull-down + gate only, starting at VDD/2 (`.ic`); (b) pin tied to VDD/2 through 1 MΩ (`alterparam rf=1e6`); TRIG pulsing at 10 MHz | tt, ff 125 °C 1.98 V, ss −40 °C 1.62 V | 8-point set |
| `tb_disabled.sch` | `ngspice/timing_disabled.control` | VDD current with EN undriven (1 TΩ to ground), SEL low and SEL driven high | ff 125 °C 1.98 V (worst), tt | 47 points |
| `tb_jitter.sch` | `ngspice/timing_jitter.control` (+ `ngspice/timing_noise.spice` for the .noise step) | T5 edge times over 20 edges with trnoise voltages in series with NB (shared + per cell); jitter = rms(noisy − noiseless) | tt 125 °C 1.62 V only (long transient, ≈ 8 min) | — |

The tb code block sets `.lib …/sky130.lib.spice tt`, `.option temp=27`, `.param vdd=1.8`; a runner
substitutes these three lines per corner (resistor/cap combinations use `ngspice/timing_rccorners.spice`,
sections `<fet>_<rc>` with rc = nn/hh/ll, built from the kit's own include files). Netlist with
`xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o build/netlist -N tb_x.spice xschem/tb_x.sch`
(the `.sym` files of the blocks are in `xschem/`, so the tb netlist carries every subckt).
Every block and bench was netlisted this way without errors. `ngspice/timing_noise.spice` includes
`build/netlist/ctbv_timing.spice` (netlist `xschem/ctbv_timing.sch` with `--tcl 'set top_is_subckt 1'`) and is run
from `ngspice/`. Check of the chain bench itself: `tb_tapdelay` + `timing_tapdelay.control` at tt/27 °C/1.8 V gives
80.3 / 107.3 / 143.9 / 229.9 ps, identical to the sweep harness.


## 7. Full tap-delay grid (ps)
| corner (FET_RC, °C, V) | set0 80 ps | set1 120 ps | set2 160 ps | set3 240 ps | VDD current set0/set3 (µA, avg TRIG window) |
|---|---|---|---|---|---|
| tt_nn -40 1.62 | 85.5 | 126.6 | 167.3 | 249.8 | 537/242 |
| tt_nn -40 1.8 | 76.1 | 116.4 | 153.7 | 227.7 | 615/261 |
| tt_nn -40 1.98 | 71.0 | 108.8 | 143.3 | 211.7 | 668/280 |
| tt_nn 27 1.62 | 84.3 | 121.7 | 161.2 | 232.7 | 572/251 |
| tt_nn 27 1.8 | 74.9 | 112.7 | 149.5 | 215.6 | 643/271 |
| tt_nn 27 1.98 | 69.7 | 106.3 | 141.4 | 205.2 | 693/292 |
| tt_nn 125 1.62 | 83.9 | 117.5 | 157.4 | 218.7 | 609/261 |
| tt_nn 125 1.8 | 74.5 | 110.0 | 148.7 | 208.5 | 673/284 |
| tt_nn 125 1.98 | 69.1 | 105.0 | 143.3 | 202.8 | 719/310 |
| ss_nn -40 1.62 | 96.2 | 138.6 | 182.4 | 272.2 | 516/240 |
| ss_nn -40 1.8 | 83.6 | 126.6 | 167.2 | 247.5 | 594/259 |
| ss_nn -40 1.98 | 77.1 | 117.8 | 154.8 | 227.2 | 650/277 |
| ss_nn 27 1.62 | 95.1 | 133.8 | 176.6 | 254.9 | 550/249 |
| ss_nn 27 1.8 | 82.5 | 122.8 | 162.7 | 233.4 | 620/268 |
| ss_nn 27 1.98 | 75.8 | 114.8 | 151.8 | 217.7 | 674/287 |
| ss_nn 125 1.62 | 94.3 | 129.0 | 171.9 | 237.6 | 583/255 |
| ss_nn 125 1.8 | 82.4 | 119.3 | 160.1 | 222.1 | 647/275 |
| ss_nn 125 1.98 | 75.3 | 112.6 | 152.0 | 212.5 | 695/297 |
| ff_nn -40 1.62 | 78.4 | 116.4 | 153.4 | 227.7 | 548/239 |
| ff_nn -40 1.8 | 70.7 | 107.3 | 141.3 | 209.2 | 629/261 |
| ff_nn -40 1.98 | 66.2 | 100.9 | 133.2 | 198.4 | 682/284 |
| ff_nn 27 1.62 | 76.4 | 111.3 | 147.3 | 212.4 | 586/251 |
| ff_nn 27 1.8 | 68.9 | 103.9 | 138.2 | 200.5 | 660/274 |
| ff_nn 27 1.98 | 64.7 | 99.1 | 132.6 | 194.4 | 710/299 |
| ff_nn 125 1.62 | 76.0 | 107.7 | 144.6 | 201.8 | 640/280 |
| ff_nn 125 1.8 | 68.4 | 101.9 | 138.5 | 195.6 | 712/314 |
| ff_nn 125 1.98 | 64.2 | 98.3 | 135.0 | 192.3 | 768/355 |
| tt_ll -40 1.62 | 81.9 | 118.0 | 154.8 | 229.9 | 574/259 |
| tt_ll -40 1.98 | 66.7 | 101.2 | 132.7 | 195.1 | 724/297 |
| tt_ll 125 1.62 | 81.6 | 110.7 | 146.9 | 202.9 | 651/278 |
| tt_ll 125 1.98 | 66.0 | 98.3 | 133.2 | 187.3 | 779/326 |
| tt_hh -40 1.62 | 88.9 | 134.3 | 178.3 | 267.2 | 510/230 |
| tt_hh -40 1.98 | 74.9 | 115.4 | 152.5 | 226.2 | 626/268 |
| tt_hh 125 1.62 | 86.0 | 123.5 | 166.6 | 232.5 | 576/249 |
| tt_hh 125 1.98 | 72.1 | 110.9 | 152.1 | 216.5 | 673/298 |
| ss_ll -40 1.62 | 92.8 | 129.5 | 168.8 | 250.5 | 551/257 |
| ss_ll -40 1.98 | 72.5 | 109.6 | 143.4 | 209.8 | 703/295 |
| ss_ll 125 1.62 | 92.1 | 121.8 | 160.6 | 220.8 | 623/272 |
| ss_ll 125 1.98 | 72.2 | 105.7 | 141.7 | 196.9 | 752/314 |
| ss_hh -40 1.62 | 99.5 | 146.7 | 194.3 | 291.2 | 490/228 |
| ss_hh -40 1.98 | 81.2 | 124.9 | 164.6 | 242.3 | 610/265 |
| ss_hh 125 1.62 | 96.5 | 135.5 | 181.7 | 252.2 | 553/242 |
| ss_hh 125 1.98 | 78.3 | 118.7 | 161.0 | 226.3 | 651/285 |
| ff_ll -40 1.62 | 74.9 | 108.5 | 142.1 | 210.0 | 585/256 |
| ff_ll -40 1.98 | 62.2 | 93.9 | 123.3 | 182.5 | 739/301 |
| ff_ll 125 1.62 | 73.9 | 101.4 | 134.9 | 187.0 | 684/297 |
| ff_ll 125 1.98 | 61.1 | 92.0 | 125.3 | 177.4 | 831/370 |
| ff_hh -40 1.62 | 81.7 | 123.3 | 163.2 | 243.3 | 520/226 |
| ff_hh -40 1.98 | 69.8 | 107.0 | 141.9 | 212.4 | 638/272 |
| ff_hh 125 1.62 | 78.0 | 113.2 | 153.1 | 214.9 | 607/268 |
| ff_hh 125 1.98 | 67.0 | 103.9 | 143.5 | 205.6 | 721/344 |


## 8. What is not done / open points
* Jitter: 0.73 ps rms at tt 125 °C 1.62 V with every T5 edge on its slot (4.9); only that corner was run. The
  1 kΩ noise resistors in `tb_jitter` move the T5 time by 50 ps (bench artefact, session 4).
* Tap delay: with the session-4 cell every setting fails somewhere on the 51 points (4.10; table 4.1 is the session-3
  cell): setting 3 spreads 2.15× (145–311 ps), settings 0–2 1.74–1.82× and need re-centring.
* **Layout of `ctbv_line` no longer passes LVS with the new sizes** (`tests/test_layout_blocks.py::test_line_lvs_match`:
  "Top level cell failed pin matching"; DRC still 0). `delay_cell` keeps its 8 devices and nets, but the row
  placement of `layout/blocks/ctbv_line.py` shorts nets when the stage-1 pfet starve is W 4 or the stage-2 pfet
  starve is W 40 (checked one change at a time against the old sizes: MP1 W 8, MN0 W 2, MNS0 W 4, MN1 W 0.42 each
  still match; MPS0 W 4 alone or MPS1 W 40 alone fail). Keeping both at the old W 20 makes the layout match again,
  costs setting 0: max/min 1.70 instead of 1.63 on the lean bench (ptat_ref + ctbv_bias + one line + tapmux,
  8 extreme corners; −22.5/+31.5 % before re-centring), which leaves ≈ 0–1 % margin after re-centring, not
  verified on the full grid. So the layout flow should learn these widths (multi-finger MPS1, or a pfet row that
  tolerates unequal device heights) — left to the layout owner.
* Static current of the timing half went up (4.7): 360–661 µA, ≤ 0.83 mA averaged over the TRIG window.
* `tb_jitter` injects noise as trnoise *currents* through resistors in series with NB: a trnoise voltage source
  with amplitude 0 (the noiseless reference of `qushape.sim.benches.jitter_edges`) stops the transient at the first
  edge in ngspice 45, the current form does not. Only tt/125 °C/1.62 V was run (one transient pair ≈ 10 min).
* The 0.300 µA disabled reading at ss/125 °C/1.98 V with SEL driven high is unexplained (1.8 V gives 23 nA).
* Start-up was proven with a 2 µs VDD/EN ramp; a fast (< 10 ns) ramp and EN toggling while powered were not simulated.
* No Monte Carlo on the timing half yet (mismatch of the line mirrors shifts delay per line, not the intervals).
* xschem drawings are generated net-label style (every pin carries a net label); they netlist cleanly but are
  not hand-placed for readability.
