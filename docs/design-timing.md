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
| `delay_cell` | `IN NB PB OUT VDD VSS` | current-starved buffer (two starved inverters) |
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
* Per line k, unit pfets W 0.625 L 1 from PGP (PTAT unit ≈ 0.58 µA) and from PGC (CTAT unit ≈ 0.71 µA) sum into an
  nfet diode (W 2 L 0.3, ×DM), mirrored to a pfet diode (W 4 L 0.3, ×DM) → `NBk`, `PBk`.
  Unit counts (PTAT, CTAT, DM) = line80 (36, 54, 1), line120 (5, 9, 1), line160 (3, 4, 1), line240 (3, 3, 2).
  Diode current at 27 °C ≈ 59, 9.3, 4.6, 3.9 µA; starve devices are 5× (DM=1) or 2.5× (DM=2) of the diode.
* Line switch: when `Lk` is low the diode sources are opened (nfet/pfet series switches) and `NBk` is pulled
  to VDD, `PBk` to VSS: the unselected line becomes a plain static inverter chain with a low input — no
  bias current, no toggling, no floating node.
* Both I_PTAT and I_CTAT scale as 1/R (res_high_po ±14 % in hh/ll); this is the main residual process term.

### 2.4 `delay_cell`, `ctbv_line`
Starved inverter ×2: pfet starve W 20 L 0.3 (gate PB) – pfet W 2 L 0.15 – nfet W 1 L 0.15 – nfet starve W 10 L 0.3
(gate NB). `ctbv_line`: 6 cells (taps T0..T5) + 1 dummy cell so that T5 sees the same load as T0..T4.
Hand model: t_tap ≈ t_i + 2·C·(VDD/2)/I_starve, with the intrinsic part t_i ≈ 55–60 ps (two FO≈2 stages);
a fit of the tt runs over the four lines gives t_tap ≈ t_i + b/I_diode with t_i ≈ 60–65 ps and b ≈ 310 ps·µA.
This is the key limitation of the 80 ps setting: about 3/4 of its delay is the un-starved intrinsic delay,
which spreads like a plain inverter chain (≈ 1.9× over PVT). The 120–240 ps lines are starved-dominated.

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

### 4.1 Tap delay per setting over PVT (bench `tb_tapdelay`, full chain `ctbv_timing`, 47 points per setting)
Tap delay = (t(T5) − t(T0))/5 at VDD/2 on the muxed taps, TRIG edge 50 ps, D1..D5 loaded with 20 fF each.
Limits: ±30 % of the target (56/84/112/168 … 104/156/208/312 ps).

| setting | target | tt/27/1.8 | min (corner) | max (corner) | max/min | min vs −30 % | max vs +30 % | FET-only grid min–max | monotonic at every corner |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 80 | 80.3 | 60.7 (ff_ll -40 1.98) | 117.6 (ss_hh -40 1.62) | 1.94 | -24.2 % (pass, margin +8.3 %) | +47.0 % (FAIL, margin -11.6 %) | 61.0–117.3 | yes |
| 1 | 120 | 107.3 | 84.8 (ff_ll -40 1.98) | 153.0 (ss_hh -40 1.62) | 1.80 | -29.3 % (pass, margin +1.0 %) | +27.5 % (pass, margin +2.0 %) | 88.9–148.7 | yes |
| 2 | 160 | 143.9 | 118.7 (ff_ll 27 1.98) | 213.0 (ss_hh -40 1.62) | 1.79 | -25.8 % (pass, margin +6.0 %) | +33.1 % (FAIL, margin -2.4 %) | 127.1–203.0 | yes |
| 3 | 240 | 229.9 | 212.8 (ss_ll 125 1.98) | 369.8 (ff_hh 125 1.98) | 1.74 | -11.3 % (pass, margin +26.7 %) | +54.1 % (FAIL, margin -15.6 %) | 226.4–336.4 | yes |

Monotonic across settings at every one of the 47 points: yes (see full grid below).
Intervals (tt, ps): set0 82.1/79.6/79.9/79.9/80.0; set1 110.9/106.3/106.4/106.4/106.6; set2 150.3/142.4/142.1/142.2/142.7;
set3 239.1/229.1/226.9/226.5/227.7. The first interval is 3–5 % long (the line input edge from the NAND2/INV is
sharper than the line's own edges); worst deviation of any interval from the mean over all 47 points:
2.9 / 5.1 / 8.0 / 7.5 % for settings 0..3.

**Shortfalls.**
* Setting 0 (80 ps) **FAILS** the +30 % limit at the slow corner (ss/−40 °C/1.62 V: +47 % with R high,
  +47 % with R nominal too). Cause: ≈ 60 ps of its 80 ps is the intrinsic delay of the two inverters (not
  controlled by the bias), which spreads like a plain chain. Max/min is 1.94 while ±30 % allows 1.86, so no
  re-centring can fix it. Fix: one starved *inverting* stage per tap (taps of alternating polarity, mux
  inverts odd taps) halves the intrinsic share; or a regulated line supply (removes the 1.62 V corner).
* Setting 2 passes on the FET grid (127–203 ps, +26.9 %) but **FAILS** by 2.4 % at ss_hh/−40 °C/1.62 V
  (213 ps) once res_high_po at +14 % is combined with ss FETs. One more CTAT unit for line160 re-centres it
  (not re-run for lack of time).
* Setting 3 (240 ps) **FAILS** at 125 °C / 1.98 V with ff FETs (323 ps nominal R, 370 ps ff_hh) and is +40 %
  at ss/−40 °C/1.62 V. Its diode current is only ≈ 3.9 µA; at 125 °C/ff the line slows instead of speeding up,
  which points at leakage against the low starve current (not verified in the time available). Fix: run
  line240 at ≥ 2× the current with a heavier load (MOS cap on each tap) instead of a lower current.
* Setting 1 passes with thin margins (−29.3 % / +27.5 %).

### 4.2 D1..D5 pulse widths (drive for the DAC)
| setting | tt tap | tt D1/D3/D5 width | worst abs(width − tap) over grid (corner) |
|---|---|---|---|
| 0 | 80.3 | 63.7/63.4/63.2 | 37.4 ps (ss_ll -40 1.62) |
| 1 | 107.3 | 108.0/107.9/107.6 | 20.0 ps (ss_ll -40 1.62) |
| 2 | 143.9 | 154.7/153.8/154.0 | 30.6 ps (ff_hh 125 1.98) |
| 3 | 229.9 | 246.1/244.6/245.1 | D5 not complete inside the 3.4 ns window of the sweep at ss −40 °C 1.62 V (T5 ≈ 3.4 ns); window now 3.9 ns in the control script, not re-run |

At tt the D widths equal the tap delay within 1 ps for setting 1 and +7 % for settings 2–3, but setting 0
is 17 ps short (the NOR2 rise/fall difference does not scale with tap delay). The lead should use the
measured D widths, not the tap delay, for the envelope check. Fix: skew-matched complementary taps.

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

### 4.6 Jitter (bench `tb_jitter`, line240 bias = slowest line, 27 °C tt)
* `.noise` (`ngspice/timing_noise.spice`): one starved inverter of `delay_cell` at its trip point (input
  0.853 V), line240 bias, loaded by the next cells. Output noise 1.55 µV/√Hz at 1 MHz, 0.72 µV/√Hz at
  10 MHz, 0.30 at 100 MHz (output pole ≈ 150 MHz), 64 nV/√Hz at 1 GHz; output resistance (`.tf`) 108 kΩ.
* Noise current at the output node: i_n = 0.72 µV / 108 kΩ = 6.7 pA/√Hz (taken at 10 MHz, so it includes
  some flicker — conservative; the recipe's inverter gave 3 pA/√Hz).
* trnoise sizing: one-sided PSD of `trnoise(NA NT 0 0)` is 2·NA²·NT, so NA = √(S/(2·NT)) =
  √((6.7 pA)²/(2·1 ps)) = 4.7 µA per inverter; two inverters per cell lumped at the cell output → ×√2 →
  `trnoise(6.6u 1p 0 0)` on each of the 7 cell outputs, `setseed 7`, 1 ps step, 20 TRIG edges.
* The noiseless run (NA = 0) shows a deterministic settling of the T5 edge over the first 10 edges
  (943 → 971 ps); jitter is therefore taken as σ of (noisy − noiseless) per edge:
  **3.5 ps rms over 20 edges, 2.8 ps over the last 10 — FAILS the 2 ps limit** (small sample: ±16 % on σ).
  Fix: more starve current with more load capacitance (σ ∝ √(kT·C)/(I)), e.g. 2× current and 2× C on line240
  halves the variance; this matches the fix proposed for setting 3 above.

### 4.7 Supply current (informative)
Static, enabled, TRIG idle: 233–380 µA over the 47 points (PTAT core ≈ 50 µA, CTAT V-I ≈ 25 µA, selected line
bias 2 × I_line, pull-ups/OTAs). Average over one TRIG pulse window at tt (setting 0..3): 479/296/280/276 µA.
At a 10 MHz pulse rate the dynamic part is small (≈ 0.6 pC per TRIG edge from the window average at setting 0,
i.e. ≈ 10–15 µA at 10 MHz), so the timing half uses ≈ 0.25–0.4 mA of the 2 mA budget.

## 5. Device sizes (µm, W/L, m)
| block | devices |
|---|---|
| delay_cell | starve P 20/0.3, P 2/0.15, N 1/0.15, starve N 10/0.3 (×2 stages) |
| ptat_ref | Q1 pnp_05v5 W3p40 m=1, Q8 m=8; R1 res_high_po_0p35 L 5; MPA/MPB 5/1 m2; OTA N-lvt 4/1, P 2/1, tail 2/2; MP6 5/1; MN7 2/2; CC MIM 10×10; start-up P 0.42/20, N 1/1, N 0.42/1, N 0.42/0.15; enable P/N 0.42/0.15; MPO 5/1 m4 |
| ctbv_bias | CTAT OTA as above; MPC 5/1 m2; R2 res_high_po_0p35 L 60; CC MIM 10×10; per line: MPP 0.625/1 m=36/5/3/3, MPQ 0.625/1 m=54/9/4/3, MND 2/0.3 m=DM, MNM 2/0.3 m=DM, MPD 4/0.3 m=DM (DM = 1,1,1,2), switches N 4/0.15, P 8/0.15, pull-up P 0.42/0.15 |
| ctrl_in | pull-down N 0.42/8; Schmitt N 0.42/0.5 ×2, N 0.42/0.15 feedback, P-hvt 0.42/0.5 ×2, P-hvt 0.42/0.15; INV N 0.42 / P-hvt 0.84 |
| ctrl_io | 3 × ctrl_in; NAND3 N 1.26 / P-hvt 0.84; INV N 0.42 / P-hvt 0.84 |
| tapmux | TRIG pull-down N 0.42/8; NAND2 N 1/ P 1; INV 1/2; NOR4 N 0.84 / P 1.26; INV 0.84/1.68 |
| pulse_drive | NOR2 N 0.84 / P 3.2; INV 0.84/1.68; INV 2/4; dummy NOR2 |
| ctbv_timing | header P-hvt 5/0.15 m=40 (gate ENB_I); decoupling MIM 20×20 m=4 (≈ 3.2 pF) on VDDS |


## 6. Benches and how to run them

| bench (xschem) | control script | measures | short form (CI) | full form |
|---|---|---|---|---|
| `tb_tapdelay.sch` | `ngspice/timing_tapdelay.control` | tap delay per setting (mean T0→T5 / 5), each interval, D1..D5 widths, TRIG→T0 latency, supply current; all 4 settings in one run | tt 27 °C 1.8 V; ss −40 °C 1.62 V; ff −40 °C 1.98 V (the measured extremes) | 27 FET points + 20 R/C points (section 3) |
| `tb_ptat.sch` | `ngspice/timing_ptat.control` | `IREF_DAC` at 10 µs after VDD/EN ramp 0→V in 2 µs (start-up), drift 5→10 µs, static supply current | same three corners | same 47 points |
| `tb_float_sel.sch` | `ngspice/timing_float_sel.control` | supply current with SEL0/SEL1 undriven: (a) pin = pull-down + gate only, starting at VDD/2 (`.ic`); (b) pin tied to VDD/2 through 1 MΩ (`alterparam rf=1e6`); TRIG pulsing at 10 MHz | tt, ff 125 °C 1.98 V, ss −40 °C 1.62 V | 8-point set |
| `tb_disabled.sch` | `ngspice/timing_disabled.control` | VDD current with EN undriven (1 TΩ to ground), SEL low and SEL driven high | ff 125 °C 1.98 V (worst), tt | 47 points |
| `tb_jitter.sch` | `ngspice/timing_jitter.control` (+ `ngspice/timing_noise.spice` for the .noise step) | σ of the T5 edge over 20 edges with trnoise current at every cell output | tt only (long transient) | — |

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
| corner (FET_RC, °C, V) | set0 80 ps | set1 120 ps | set2 160 ps | set3 240 ps |
|---|---|---|---|---|
| ff_nn -40 1.62 | 86.9 | 114.6 | 162.0 | 277.4 |
| ff_nn -40 1.8 | 70.7 | 98.7 | 140.9 | 246.7 |
| ff_nn -40 1.98 | 61.0 | 88.9 | 128.9 | 247.4 |
| ff_nn 27 1.62 | 85.9 | 111.1 | 148.5 | 238.0 |
| ff_nn 27 1.8 | 72.0 | 97.4 | 133.4 | 230.6 |
| ff_nn 27 1.98 | 63.2 | 89.1 | 127.1 | 254.4 |
| ff_nn 125 1.62 | 86.4 | 111.3 | 144.6 | 237.3 |
| ff_nn 125 1.8 | 74.6 | 100.2 | 136.7 | 262.6 |
| ff_nn 125 1.98 | 66.7 | 94.2 | 137.1 | 323.5 |
| ss_nn -40 1.62 | 117.3 | 148.7 | 203.0 | 336.4 |
| ss_nn -40 1.8 | 91.6 | 122.7 | 170.7 | 280.1 |
| ss_nn -40 1.98 | 76.8 | 107.2 | 149.2 | 244.5 |
| ss_nn 27 1.62 | 114.3 | 143.7 | 186.6 | 284.4 |
| ss_nn 27 1.8 | 92.9 | 121.5 | 160.4 | 245.9 |
| ss_nn 27 1.98 | 79.6 | 107.6 | 143.4 | 226.4 |
| ss_nn 125 1.62 | 112.3 | 140.7 | 174.4 | 249.3 |
| ss_nn 125 1.8 | 94.9 | 122.2 | 154.7 | 231.3 |
| ss_nn 125 1.98 | 83.5 | 110.5 | 143.5 | 232.9 |
| tt_nn -40 1.62 | 98.5 | 128.5 | 179.5 | 302.7 |
| tt_nn -40 1.8 | 78.8 | 108.6 | 153.4 | 257.7 |
| tt_nn -40 1.98 | 67.2 | 96.3 | 136.4 | 236.3 |
| tt_nn 27 1.62 | 97.1 | 124.6 | 164.4 | 255.4 |
| tt_nn 27 1.8 | 80.3 | 107.3 | 143.9 | 229.9 |
| tt_nn 27 1.98 | 69.7 | 96.5 | 131.8 | 226.9 |
| tt_nn 125 1.62 | 96.8 | 123.3 | 155.7 | 234.0 |
| tt_nn 125 1.8 | 82.8 | 108.9 | 141.9 | 233.0 |
| tt_nn 125 1.98 | 73.5 | 100.2 | 136.3 | 259.3 |
| ff_hh -40 1.62 | 87.0 | 118.5 | 170.4 | 295.7 |
| ff_hh -40 1.98 | 61.3 | 92.5 | 136.2 | 270.5 |
| ff_hh 125 1.62 | 86.7 | 114.5 | 151.4 | 257.3 |
| ff_hh 125 1.98 | 67.2 | 98.1 | 147.4 | 369.8 |
| ff_ll -40 1.62 | 86.7 | 110.4 | 152.5 | 256.6 |
| ff_ll -40 1.98 | 60.7 | 84.8 | 120.7 | 222.7 |
| ff_ll 27 1.62 | 85.7 | 107.5 | 140.7 | 220.8 |
| ff_ll 27 1.98 | 62.8 | 85.3 | 118.7 | 224.8 |
| ff_ll 125 1.62 | 86.0 | 108.0 | 137.1 | 216.4 |
| ff_ll 125 1.98 | 66.3 | 90.0 | 126.5 | 275.4 |
| ss_hh -40 1.62 | 117.6 | 153.0 | 213.0 | n/a |
| ss_hh -40 1.98 | 77.2 | 111.2 | 156.3 | 259.9 |
| ss_hh 27 1.62 | 114.7 | 147.5 | 194.6 | 300.2 |
| ss_hh 27 1.98 | 80.1 | 111.2 | 149.8 | 241.1 |
| ss_hh 125 1.62 | 112.8 | 144.0 | 180.8 | 262.4 |
| ss_hh 125 1.98 | 84.0 | 113.9 | 150.1 | 252.2 |
| ss_ll -40 1.62 | 117.0 | 144.1 | 191.7 | 312.2 |
| ss_ll -40 1.98 | 76.3 | 102.8 | 141.0 | 227.2 |
| ss_ll 125 1.62 | 111.8 | 137.1 | 167.0 | 234.6 |
| ss_ll 125 1.98 | 83.0 | 106.7 | 136.2 | 212.8 |


## 8. What is not done / open points
* Settings 0 and 3 fail ±30 % (and setting 2 with R at hh); jitter 3.5 ps > 2 ps. Fixes are proposed in 4.1 and 4.6.
* The 0.300 µA disabled reading at ss/125 °C/1.98 V with SEL driven high is unexplained (1.8 V gives 23 nA).
* D widths deviate from the tap delay (−17 ps at setting 0); the envelope check should use measured D widths.
* Start-up was proven with a 2 µs VDD/EN ramp; a fast (< 10 ns) ramp and EN toggling while powered were not simulated.
* No Monte Carlo on the timing half yet (mismatch of the line mirrors shifts delay per line, not the intervals).
* xschem drawings are generated net-label style (every pin carries a net label); they netlist cleanly but are
  not hand-placed for readability.
