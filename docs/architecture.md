# Architecture: the timing core (issue 12) and the envelope chain (issue 13)

Decided on paper and with short benches against one budget, before the next transistor work. Every
figure below comes from a committed bench run by a module of `qushape.arch` (one module per study, each
writing `reports/arch/<module>.md` and `.json` from one run, a hand figure beside each measured one); the
report named in each row holds the corner, the hand figure and the margin. The envelope chain (issue 13) is
not decided here.

## 1. The budget (`spec/budget.yaml`)

One file holds, per block, today's figure on main and the allocation each next design issue must stay
inside; `tests/test_budget.py` (through `qushape.budget`) sums each column's allocations against its limit
and today's figures against the measured total, and fails just past each limit. Today's figures come from
`reports/arch/budget_today.md` (a 0 V meter on each block's supply in the supply row's bench, block
bounding boxes of the built layout, tap-net capacitance in the schematic and in `qushape pex`'s netlist,
`tb_jitter` and hand figures for the stages it does not hold).

| column | limit | today | allocations | what the timing core gets |
|---|---|---|---|---|
| supply, ff/ll 125 C 1.98 V, set 0, 2 GHz LO, 10 MHz | 2 mA (supply row) | 1.653 mA: timing 0.640 (bias 0.460, PTAT 0.064, four lines 0.087 of which 0.056 is the three idle lines' leakage), DAC 0.712, mixer 0.257, dbuf 0.042 | sum 1.69 + reserve 0.31 | timing core 0.55, LO front end 0.03 (average) |
| area | 0.1 mm2 (area row) | 0.1165 mm2: gilbert_rf 0.0588, ctbv_timing 0.0398 (each line 0.0028, tap mux 0.0034, bias 0.0073), channel 0.0096 | sum 0.0975 + reserve 0.002 | timing core 0.034, LO front end 0.0005 |
| jitter, tt 125 C 1.62 V, set 3 | 2 ps rms (jitter row), root sum square | 0.788 ps: line 0.767 (`tb_jitter`, 20 edges), other stages 0.179 (hand) | rss 1.39 | line 1.2, timing core 0.5, LO front end 0.5 |
| tap load per line tap, in place | 25 fF (this decision, 2.4) | 67 fF: gates 23.1 (next cell 17.6 + NOR4 5.5), route and diffusion 43.9 (extracted) | 25 | the cell is sized for it |
| CI wall time on 2 cores | 60 min (mission) | per test file, two workers side by side (`scripts/test_minutes.py`) | install + the larger worker | - |

## 2. Timing core (issue 12): decided, calibrate-and-hold against the LO

### 2.1 Why the line cannot stay open-loop
Every open-loop line measured has a floor of 1.4-2x spread over the spec's plan (issue 12: the present
starved cell on its own bias 1.68-1.99 max/min, on an ideal constant current 1.62-2.05, a starved cell at
maximum current on a fixed supply 1.41-1.48), against the 1.3/0.7 = 1.857 that +-30 % allows if perfectly
centred; in place the line runs another 29-39 % slower (docs/extraction.md). The LO is the one time
reference on chip, so the candidates are the LO-referenced loops (A, B) and the best open-loop line whose
delay is set by a resistor (C).

A loop told the LO's band sets the tap to M LO periods over N taps; a fixed (M, N) per band of ratio r errs by
+-(r-1)/(r+1) (`qushape.arch.bands`, over the 0.5-2 GHz LO of the agreement row):

| band bits (pins) | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| band ratio r | 4 | 2 | 1.414 | 1.189 | 1.091 |
| quantisation, hand | +-60 % | +-33.3 % | +-17.2 % | +-8.6 % | +-4.3 % |
| with integer (M, N), N <= 23 (`reports/arch/dll.md`) | - | - | +-19.0 % | +-11.1 % | - |

### 2.2 The candidates, measured

| figure | A: DLL on the LO (`dll`) | B: calibrate-and-hold (`calhold`) | C: R-defined CML line (`cml`) |
|---|---|---|---|
| how | replica of N cells launched on an LO edge, compared with the edge M periods later; charge pump (50-100 uA) on a 2 pF MIM sets the lines' bias continuously | at EN and at a select change a 7-bit SAR trims the selected line's bias current so that N taps of the line itself span m LO half-periods; a flip-flop samples the tap at an LO-derived edge; the code is held in latches and the LO divider stops | nfet pairs W 2/0.15 on res_high_po loads (8 um, ~9 kohm), a replica holds the swing I R at 23.9 % of VDD; four lines by MOS-cap load; a CML-to-CMOS converter per tap |
| tap over the 51-point plan, in place | replica and line at the same load (52.5 fF): s2, s3 within 0.1 %; 58 fF line on the 52.5 fF replica, 3 band bits at the band ends: s1/s2/s3 -7.5/+23.3, -8.4/+14.9, -8.5/+14.7 % (margins +6.7/+15.1/+15.3 points); a 23 fF line on it: -10 to -24 % more; s0 cannot lock at 38 of 51 points, s1 at 7 (VC at VDD: the replica cannot run that fast) | after calibration, 3 band bits, B = 7: s2 +17.1 % worst, s3 +12.2 % (margins +12.9, +17.8 points); 2 band bits +23.1 % (+6.9); s0, s1 beyond the line's reach at the slow corners (below) | max/min 1.60-1.64 for every setting (the converter isolates the route: 23 and 58 fF read the same; allowed 1.857 centred); centred on tt the slow side (ff/hh 125 C 1.62 V) keeps 0.4-1.8 points, equal-sided centring 5.9; the schematic is aimed at the extracted view (47/86/127/206 ps at tt for 5 fF of wire per node): +-2 fF of wire moves s0 by -15 / +20 % |
| the line's own floor (fastest tap at any current) | same cell: as B | 108 ps at 23 fF, 153 ps at 58 fF per tap at ss/hh -40 C 1.62 V; the starve device goes triode above 111-196 uA | 37 ps at s0 (ss/ll -40 C 1.98 V) |
| mismatch (8 MC runs at tt) | replica to line sigma 0.13 / 0.34 / 0.76 % (s1/s2/s3; hand 0.19/0.34/0.78) | the line itself is calibrated: only the flip-flop's offset and the launch path | interval sigma 57/34/27/22 % of the tap (s0..s3; tap sigma 19/12/9/6 %), mostly the converters' lvt mirrors |
| drift after lock or hold | tracked continuously | code held: +-20 C: 0.3-2.6 %; -40 / 125 C: +9.0 / -11.1 % (s3); VDD -5 / -10 %: +7.0 / +16.4 % (s1) | none to hold |
| LO front end at 2 GHz (`lofront`: squarer + 4 TSPC dividers, toggles at all 51 points, 1.5x speed margin at ss/hh) | 450 uA continuously at ff/ll 125 C 1.98 V (hand 391): over the 0.24-0.35 mA the supply row leaves (2 mA less the shaper's 1.65 mA at the gate's worst corner, 1.76 mA in the last full-plan run) | the same, only during ~3.3 us of calibration: 2.25 nC per calibration, 0.02 mA average at one calibration every 0.1 ms | none |
| whole core's supply | 548 uA at tt (replica + bias 148, LO front end 396 hand, PD/CP 3.4) | trimmed line bias 478/158/93/45 uA (s0..s3, tt, today's cell and load) | 0.88 mA static at ff/ll for every setting (chip estimate 1.93 mA, +0.07 mA) |
| jitter, trigger asynchronous to the LO | deterministic: the control ripple at each compare moves T0->T5 by 0.58 (23 fF) / 0.61 (58 fF) ps rms over 16 trigger phases (2.2-2.4 ps p-p; hand 2.36 p-p); random 0.83 ps (line 0.78, loop 0.28) | deterministic: none (the LO front end is off and the code static in operation); random: the line's 0.767 ps + 0.179 ps other stages | random 2.72 ps (20-edge transient, hand-sized sources, gamma 1: pessimistic); hand 1.16 ps (kT/C) |
| lock / calibration time | 1.31 us at 0.5 GHz, 1.83 us at 2 GHz to 0.5 % (hand 2.1 / 5.1 us), static offset -0.9 / -2.0 % of the tap | 3.2 us (B = 7: 7 x bias settling 0.44 us hand, 0.31-0.33 us measured, + launches) | none |
| no LO | REF stuck high: VC falls to 0 (half in 11 ns) and the line stops; stuck low: VC drifts +18 mV/us at ff 125 C (the tap 1 % in 0.11 us): an LO-present detector and a fallback bias would be needed | READY stays low, the reset code is held: tap -28 ... +96 % (untrimmed) | not affected |
| disabled, LO running | 0.05-0.60 uA (replica, bias, lines; tt / ff 125 C) + LO front end gated (17 nA measured) | LO front end 17 nA measured (behind EN), logic behind the header: 0 | 0.35 uA worst (ff 125 C 1.98 V), core alone |
| pins added | 2-3 band bits | 3 band bits + READY | none |
| area | +0.0042 mm2 (replica, 2 pF MIM, PD/CP) - three lines | +0.0035 mm2 (7-bit trim DAC 0.0021, SAR, latches, counter); one line instead of four saves 3 x 0.0028 + the tap mux 0.0034 | 0.0055 mm2 (hand) replacing the four lines |

### 2.3 Decision and why
**B: calibrate-and-hold against the LO, three band pins and READY, on one faster line.**

- It removes what no open-loop line can (process, the R/C corners, the in-place load): it calibrates the
  line actually used, in place, so the 29-39 % that extraction adds and the 1.4-2x floor drop out. What is
  left is the band quantisation (+-8.6 %, +-11.1 % with integer (M, N)), the code step (B = 7: 2-6 % per
  LSB), the flip-flop's offset (+-7.4 ps on the span) and drift after the hold. With 3 band bits the study
  holds settings 2 and 3 to +17.1 / +12.2 % against +-30 %.
- It costs nothing in operation: the LO front end (450 uA at ff/ll) runs only during the ~3 us
  calibration. The DLL needs that front end all the time, plus ~150 uA of replica current, and the supply
  row has 0.24-0.35 mA left: A fails the supply row. Its other costs: the replica must carry a drawn copy of each
  tap's real load (23 against 52.5 fF moves the tap by -10 to -24 %), it needs an LO-present detector and a
  fallback bias (with no LO its control runs to a rail or drifts), and its loop parts leak up to 0.6 uA of
  the 1 uA disabled row at 125 C. Its tracking (drift removed continuously, ripple 0.6 ps rms) is what B
  gives up; B's drift after the hold is small over temperature and is the user's to refresh (2.4, item 5).
- C, the R-defined line, needs no LO and no pins, but its spread (1.60-1.64 max/min) is a property of
  res_high_po (+-14 % hh/ll and its temperature coefficient) and of the device capacitance: centred on tt
  its slow side keeps 0.4-1.8 points (5.9 equal-sided) before the extracted view's centring error (s0's
  nodes carry 6.8 fF: +-2 fF of wire moves it -15 / +20 %) and mismatch (interval sigma 22-57 % through
  the converters); it draws 0.88 mA whenever enabled (chip 1.93 mA of 2) and its jitter transient reads
  2.72 ps. No amount of design effort moves a process spread; a calibrated line's margin grows with band
  bits.
- Rejected with them: the present open-loop line (floor 1.68-1.99 measured).

The cost is the user's: three band pins (the LO band the user runs, 0.5-0.59, ..., 1.68-2 GHz), a valid
LO at EN and at each select change, and ~3.3 us after them before READY. A radar front end knows its LO;
the band pins are strapped like the select pins (pulled down, Schmitt inputs).

B against the budget (`spec/budget.yaml`): **supply**: in operation the core is one line's held bias
(today's cell and load: 478/158/93/45 uA for s0..s3 at tt; the tap load cut from ~60 to 25 fF roughly halves
s0's), the PTAT (0.064 mA) and the trim DAC's reference, against the timing core's 0.55 mA (today 0.640, of
which the three idle lines leak 0.056 and line 80's bias branch takes 0.24 mA); the LO front end averages
0.02 mA at one calibration every 0.1 ms against its 0.03. **Area**: today's 0.0398 mm2 less four 7-cell
lines (0.0112) and the tap mux (0.0034), plus one 23-cell line (0.0092), the trim DAC and logic (0.0035),
less the per-line unit arrays of three lines in ctbv_bias (about 0.004 of its 0.0073): about 0.034 mm2, the
allocation; with the LO front end's 0.0005 the shaper's 0.1 mm2 then needs gilbert_rf at 0.047 (issue 13).
**Jitter**: the line's own 0.767 ps within its 1.2; the trim DAC's noise on the held bias is filtered by the
NB filter as the PTAT's is today (within the timing core's 0.5; not yet measured).

### 2.4 What the decision needs from the rest of the design (the next issues)
1. **A faster cell.** Calibration trims only within the line's reach: today's cell tops out at 108 ps
   (23 fF per tap) and 153 ps (58 fF) at ss/hh -40 C 1.62 V, so settings 0 and 1 cannot be reached at the
   slow corners by any timing core built on it (A hits the same floor: its replica tops out at 141 ps at ss -40 C 1.62 V, no lock at 38 of 51 points for s0).
   The next cell must reach **70 ps per tap at ss/hh -40 C 1.62 V at the top trim code with 25 fF per tap**
   (the 80 ps target less the residual budget), the starve device still in saturation there.
2. **The tap load it is sized for: 25 fF per tap in place** (gates 12 fF, route and diffusion 13 fF;
   `spec/budget.yaml` tap_load_ff). Today a tap carries 23.1 fF of gates (the next cell 17.6, the NOR4 5.5)
   and 38-44 fF of route and diffusion. With one line there is no tap mux: each tap drives one input of the
   drive chain, placed beside the line. The DAC drive (issue 13) must present no more than this.
3. **One line for all four settings**: a per-setting coarse current (four presets, as the PTAT/CTAT unit
   counts are today) scaled by the 7-bit trim over at least 2.5x (the spread it must cover is 1.7-2x).
   The line gets calibration-only cells after T5 so that N cells span whole LO periods without an
   open-loop ratio (the (M, N) table of `reports/arch/dll.md`, N <= 23 for 3 band bits; the study's
   lock on the first 6 cells needed an extrapolation ratio up to 5.7x, which is where its residual grew).
4. **The LO front end** (`xschem/lo_sq.sch`, `xschem/lo_div2.sch`): taps LOP/LON at the pins through its own
   6x6 um MIMs (0.01-0.05 dB of LO loss), enabled only during calibration, behind EN (17 nA with the LO
   running). The first counter stage must be TSPC: the kit-device TG flip-flop of the study has 120-340 ps
   clock-to-Q and a 148 ps regeneration constant at ss/hh, too slow to count at 2 GHz.
5. **Drift after the hold**: temperature moves a held tap by 0.3-2.6 % over +-20 C; supply by +7 % at
   -5 % VDD (setting 1). The datasheet states it; the user recalibrates by toggling EN (or a select).
6. **Pins**: BAND0..2 in (pull-downs, as SEL), READY out.
7. **The spec's tap row** is then measured after a calibration, at the LO band ends as well as the band
   centres (its limits do not move: the conditions name where it is measured).

### 2.5 What changes in the behavioural view and the Verilog-A twin
- `qushape.model` (numpy): the tap delay becomes M T_LO / N for the (M, N) of the band pins and setting,
  times (1 + the calibration residual: code step and flip-flop offset, a parameter), instead of a design
  value; the model takes the LO frequency and the band; with no LO (or before READY) the tap is the reset
  code's, spread as the study's (f).
- `shaper.va`: the twin measures the LO period from LOP/LON zero crossings (`@cross`) after EN rises, holds
  tap = M T / N after the calibration time (a parameter, 3.3 us), drives a READY output, and takes the band
  as three inputs; the pulse path (taps, DAC, mixer) is unchanged.
- The agreement row then compares the two views at the same LO and band.

### 2.6 Benches and how to run them
| study | circuits (kit devices) | benches (ideal parts named in each report) | run |
|---|---|---|---|
| `qushape.arch.dll` | replica and lines from `delay_cell`/`ctbv_line`, `dll_bias` (`ngspice/arch_dll.spice`) | behavioural PD/CP, LO-derived edges | `python -m qushape.arch.dll` |
| `qushape.arch.calhold` | `xschem/trim_dac.sch` (drawn, not yet in a bench), bias copy and flip-flop (`ngspice/arch_calhold.spice`) | ideal trim current, 30 ps launch ramp, SAR in Python on the measured curves | `python -m qushape.arch.calhold` (35 min, `--reuse` 1 min) |
| `qushape.arch.cml` | `xschem/cml_cell.sch`, `cml2cmos.sch`, `cml_bias.sch`, `cml_line.sch`, `cml_core.sch` (generated from `xschem/cml/*.yaml`) | ideal selects, complementary trigger, hand-sized noise | `python -m qushape.arch.cml` (35 min, `--stored`) |
| `qushape.arch.lofront` | `xschem/lo_sq.sch`, `xschem/lo_div2.sch` (`xschem/tb_arch_lofront.sch`) | LO sources with 50 ohm per side | `python -m qushape.arch.lofront` (13 min) |
| `qushape.arch.budget_today` | the shaper as on main, metered | the supply row's bench | `python -m qushape.arch.budget_today` |
| `qushape.arch.bands` | - | hand: band quantisation | - |

## 3. Envelope chain (issue 13)
Not decided yet.
