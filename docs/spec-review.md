# Specification review (first milestone)

This is the one review the brief allows: every row of the user's table is confirmed or revised
from hand analysis, with the user's figure kept beside ours. The figures below come from
`qushape spec` (code: `src/qushape/spec.py`, inputs `spec/design.yaml`); if the design
parameters move, `qushape spec` is the authority and this page states the reasoning.

**Outcome: every limit of the user's table is confirmed unchanged.** One check is *added*
(envelope sigma against its hand figure) and several *conditions* are made precise (LO phase,
corner plan for resistors and capacitors, the statistic behind "1 sigma"). No limit is loosened.

## Corner plan
FETs: tt, ss, ff x -40 / 27 / 125 °C x 1.62 / 1.8 / 1.98 V. The kit moves res_high_po (±14 %) and
cap_mim_m3_1 (±11.5 %) only in the ll/hh/hl/lh sections, so the FET corners alone never move
them. Rows that depend on a resistor or a MIM (tap delay through the bias resistor, output peak
through the loads) are also run in the `ll` and `hh` sections at the temperature and supply
extremes; the hand analysis stacks the resistor spread worst case with the FET spread.

## Rows

| row | user | ours | hand | decision and reason |
|---|---|---|---|---|
| tap delay | 80/120/160/240 ps ±30 %, monotonic | same | worst ±28.3 % (max/min 1.79) | **Confirmed, tight.** A plain inverter buffer spreads 2.13x over PVT (recipes), above the 1.86x that ±30 % allows even with a centred nominal. A current-starved stage, t = C·VDD/I, on a bias current set by a poly resistor (I ∝ 1/R) stacks VDD ±10 %, R ±14 % and gate C ±5 %: 1.79x, i.e. ±28.3 % with the nominal centred, 1.7 points of margin. The delay cell must therefore be starved from a resistor-defined, temperature-flat current (not a PTAT one: the recipes show PTAT bias spreads 1.7-1.9x), and the nominal must be trimmed to the centre of its corner spread, not to tt. Monotonic: settings differ by ≥ 1.33x, more than the spread of any one corner between neighbours (they share the bias), so monotonicity holds at every corner. |
| DAC weight error | ≤ 2 % at 1σ, 40 MC runs | same | 0.40 % (weight-1 cells) | **Confirmed.** Pelgrom area scaling of the kit's measured nfet mismatch (2/0.5 µm: σ(Id) = 3.0 %) to the DAC base device (pfet_01v8_lvt 10/0.5 µm) gives 1.34 % per device; a unit weight is ten of them, so the weight-1 cells see 0.40 % after normalising to the mean unit (the RF helper measured A_VT ≈ 9 mV·µm for the lvt pfet, hand 0.69 %; 40-run MC 0.73 %). "1σ" is the RMS over the runs about the nominal weight, so a systematic error (a mis-sized cell) counts as well as the spread. |
| envelope RMS deviation from a Gaussian fit | ≤ 10 % of peak | same | 7.1 % (sigma held; see measurement definitions) | **Confirmed, with a design consequence.** Each cell conducts for one tap interval (cell k from T(k-1) to T(k)), which is the drive scheme for which σ = 1.095 τ holds. A staircase with sharp steps deviates 11.8 % from its best Gaussian, so it would fail: the steering edges must be slowed to about 0.5 τ (10-90 %). A starved delay stage slews in proportion to its own delay, so the DAC switches driven from the taps get that edge for every setting; the deviation is then 7.0 %. Measured over ±3σ of the fit. |
| envelope sigma (added) | user: σ = 1.095 τ, no tolerance | fitted σ/τ within ±7 % of hand | 1.151 τ | **Added check.** 1.095 τ is the sigma of the weight sequence sampled once per interval; the continuous staircase adds τ²/12 (1.133 τ) and the tanh edges add π²t0²/12 (1.151 τ). A free-sigma fit alone does not catch a 1:2:2:2:1 DAC reliably; holding the fitted σ/τ to ±7 % of 1.151 does (the fault gives about +28 %), while the edge rate may vary ±50 % (σ moves 2 %). |
| differential output peak | ≥ 100 mV into 100 Ω at 1 GHz LO | same | 257 mV | **Confirmed; conditions made precise.** Current-mode Gilbert: the DAC current (peak 4·0.5 mA) plus a pedestal is mirrored ×3 into tail A, the pedestal alone into tail B; the quad commutes the difference, 6 mA, into R_L ‖ 50 Ω = 42.8 Ω per side (res_high_po 299 Ω to VDD, 3.64 pF MIM to the 50 Ω per side load, high-pass 125 MHz). The pulse (σ = 92-276 ps) is shorter than a 1 GHz LO period, so the peak depends on where the LO crest falls: the limit holds with the crest aligned to the envelope centre (the radar derives trigger and LO from one clock, so the phase is fixed and chosen), and the worst phase is reported beside it. The 65 nm predecessor collapsed into 100 Ω because its loads were sized for an open output; here R_L ‖ 50 Ω is in the equation from the start. Planted fault (tail A halved): the pedestal stops cancelling and the hand figure drops to 119 mV at an aligned crest — the hand analysis alone does **not** fail it; the circuit measures 52-87 mV (switching and mirror losses), which is what the check relies on. |
| LO leakage | ≤ -30 dB re pulse peak | same | -44 dB (3σ tail mismatch) | **Confirmed.** With the window open and no pulse both tails carry the pedestal (0.45 mA); the quad cancels it but for the tails' mismatch (pedestal sources and mirrors, Pelgrom), which it commutes like the signal: leak/pulse = ΔI/(η·I_tail). The block bench's worst of 40 MC runs is -30.1 dB, 14 dB worse than this hand figure: the hand model misses a mechanism (quad offset with the soft LO or LO feed-through by capacitance), an open item. |
| average supply current | ≤ 2 mA at 10 MHz | same | 0.55 mA | **Confirmed, with a design consequence.** The DAC and mixer draw 5-9 mA while running; left on they would exceed 2 mA on their own, so they run only inside a window WIN opened by TRIG ≥ 0.7 ns before the first tap (block `trig_win` delays the line start) and closed when TRIG falls (2.5 % duty at 10 MHz for a 2.5 ns window). Static: PTAT core, delay bias, IREF mirror, LO-bias divider 250 µA. |
| current, selects undriven | ≤ 2 mA | same | 0.15 mA | **Confirmed.** Pull-downs (200 kΩ effective) hold an open pin at 0 V and a pin coupled to mid-rail through 1 MΩ at 165 mV, below any nfet threshold: logic 0, no crowbar. The predecessor drew 40 mA with floating selects. |
| disabled current | ≤ 1 µA | same | 0.12 µA | **Confirmed, with a design consequence.** At ff/125 °C/1.98 V an nfet_01v8 (L 0.15) leaks 0.2 nA/µm but a pfet_01v8 at L 0.15 leaks 0.21 µA/µm (probe in this kit): every path from VDD must be cut by nfet footers (600 µm total) or pfets of L ≥ 0.5 µm (0.4 pA/µm). |
| pulse jitter | ≤ 2 ps rms | same | 1.23 ps | **Confirmed, margin 38 %.** σ_t = √N·√(S_i/2·t_stage)/I with S_i = 4kTγ·gm of the starving device, at the slowest setting (N = 14 stages, I = 81 µA at 1.62 V, 125 °C). The trnoise source in the bench is sized from the cell's .noise result (NA = √(S/(2·NT))). |
| area | ≤ 0.1 mm² | same | 0.055 mm² | **Confirmed.** Devices 22 150 µm² (MIM 14 550 µm² of it: output and LO coupling, decoupling) times 2.5 for routing, guard rings and common-centroid dummies. |
| agreement between views | ≤ 15 % on sigma and BW | same | 2 % | **Confirmed.** The one soft assumption shared by the views is the edge rate; 50 % slower edges move σ by 2 %. Centre frequency is compared and reported but carries no limit in the user's table. |

## Measurement definitions (recorded after the review; no limit moves)

These say how a row's figure is measured where the table's words leave a choice. They were
decided when the checks were made to tell the truth (issue 14); every limit stays as confirmed above.

- **Envelope RMS deviation from a Gaussian fit** (limit 10 % of peak, unchanged). The Gaussian is
  fitted with free amplitude and centre and with **sigma held at the hand figure for the tap delay
  measured in the same run**: σ = 1.151 τ (the row above), τ from the run's own drive edges,
  (D5 rise − D1 rise)/4. The RMS deviation is taken over ±3σ of that Gaussian, in % of the
  envelope's peak; the free-sigma fit's deviation is reported beside it. Why: the mission's planted
  fault (the weight-4 cell built as weight 2) must fail this row, and a free fit absorbs the wrong
  weight into a wider sigma. Hand, with 0.5 τ edges: 1:2:4:2:1 gives 7.1 % held (7.0 % free);
  1:2:2:2:1 gives **16.9 % held** against 8.9 % free, which would pass. Code:
  `qushape.measure.envelope_fit(..., sigma_hold=)`, hand `qushape.spec.hand_envelope_fit`.
- **Current with selects undriven** (limit 2 mA, unchanged): the row also judges each select pin.
  At every corner of the plan, each pin's settled voltage, left open and through 1 MΩ to mid-rail,
  must lie below the static falling threshold VT- of its own input cell (`ctrl_in`, pull-down and
  Schmitt) at that corner; a current alone can fall while a pin floats into the threshold. VT- is
  read with the cell alone on the corner's supply, its input ramped from VDD to 0 over 200 µs (a
  floating pin is static: a 20 ns ramp reads the Schmitt's trip 7-14x lower, because its internal
  node charges by subthreshold current near the trip). The figure is the headroom VT- − V_pin in mV,
  which must be positive.
- **Worst case over the corners, LO phases and Monte Carlo runs** is the figure with the least
  margin against the row's limit (`qushape.gates.worst`): the lowest value for a minimum, the
  highest for a maximum, the largest |x| for a ±limit.

## Figures that follow from the table (hand, crest-aligned LO)
The −10 dB bandwidth and centre frequency are measured from the spectrum of the output pulse
(centre = mid-point of the −10 dB edges). For the short settings at a 0.5-1 GHz LO the
envelope bandwidth exceeds twice the LO, the two images merge and the band reaches DC, so
centre frequency and bandwidth are not LO ± BW/2 there. Axial resolution c/(2·BW) is 15 cm at
1 GHz; per setting and LO it is printed by `qushape spec`:

```
hand spectrum (Gaussian envelope on the LO, crest aligned; axial resolution c/(2 BW)):
set tau ps LO GHz sigma ps  fc GHz  BW GHz axial cm
  0     80    0.5     92.1   1.367   2.734     5.48
  0     80    1.0     92.1   1.553   3.106     4.83
  0     80    2.0     92.1   2.263   4.527     3.31
  1    120    0.5    138.2   0.961   1.923     7.80
  1    120    1.0    138.2   1.254   2.508     5.98
  1    120    2.0    138.2   1.873   3.746     4.00
  2    160    0.5    184.2   0.777   1.553     9.65
  2    160    1.0    184.2   1.132   2.263     6.62
  2    160    2.0    184.2   1.992   2.637     5.69
  3    240    0.5    276.4   0.627   1.254    11.95
  3    240    1.0    276.4   0.936   1.873     8.00
  3    240    2.0    276.4   2.000   1.747     8.58
```
