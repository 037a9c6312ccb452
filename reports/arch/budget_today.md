# Today's per-block figures (supply, area, tap load, jitter)

Written by `python -m qushape.arch.budget_today` (src/qushape/arch/budget_today.py) from one run. Figures of the design as it is on main; hand figure beside each, margin against the spec row's limit where the row is whole-shaper (allocations per block are the lead's, spec/budget.yaml).

## 1. Supply current per block (supply row's bench: setting 0, 2 GHz LO, 10 MHz pulse rate)

Bench: `ngspice/tb_shaper_pulse.spice` as `qushape.sim.benches.supply` runs it (one trigger, 30 ns record on a 5 ps step, charge of the record + the rest of the 100 ns period at the larger of the operating-point and end-of-record current), on a copy of the shaper netlist with a 0 V source in series with each block's supply pin (a block's rest-of-period current taken where the total's is). Static = the operating point before the trigger; switching = average - static. Hand: static bias from the topology (`static_hand`), the window-gated DAC/tail current (`gated_hand`, spec.hand_supply_avg's terms), and C V f: every net with a pull-up that rises in the run (node voltages of the same run) costs C x swing per rise, C = gates (Cox W L + overlap W) + diffusions (per width) from the device sizes with the corner's Cox/overlap/junction from a one-device ngspice probe.

### tt 27C 1.98V

| block | inside | static (op) mA | switching mA | average mA | share | hand static | hand gated | hand C V f (C switched) | hand total |
|---|---|---|---|---|---|---|---|---|---|
| trig_win | top | 0.000 | 0.002 | 0.002 | 0.2 % | 0.000 | 0.000 | 0.002 (0.09 pF) | 0.002 |
| ctbv_timing | top | 0.441 | 0.024 | 0.464 | 43.4 % | 0.268 | 0.000 | 0.021 (1.25 pF) | 0.289 |
| dbuf | top | 0.000 | 0.038 | 0.038 | 3.6 % | 0.000 | 0.000 | 0.028 (1.43 pF) | 0.028 |
| decap_top | top | 0.000 | -0.000 | -0.000 | -0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| dac_steer | rf | 0.046 | 0.410 | 0.457 | 42.6 % | 0.059 | 0.125 | 0.077 (6.29 pF) | 0.261 |
| gilbert | rf | 0.046 | 0.063 | 0.109 | 10.2 % | 0.022 | 0.161 | 0.000 (0.00 pF) | 0.183 |
| outstage | rf | 0.000 | -0.000 | -0.000 | -0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ctrl_io | timing | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ptat_ref | timing | 0.046 | -0.000 | 0.046 | 4.3 % | 0.059 | 0.000 | 0.000 (0.00 pF) | 0.059 |
| ctbv_bias | timing | 0.394 | -0.000 | 0.394 | 36.8 % | 0.209 | 0.000 | 0.000 (0.00 pF) | 0.209 |
| tapmux | timing | 0.000 | 0.005 | 0.005 | 0.5 % | 0.000 | 0.000 | 0.005 (0.23 pF) | 0.005 |
| pulse_drive | timing | 0.000 | 0.006 | 0.006 | 0.6 % | 0.000 | 0.000 | 0.004 (0.20 pF) | 0.004 |
| lines | timing | 0.000 | 0.012 | 0.012 | 1.1 % | 0.000 | 0.000 | 0.013 (0.82 pF) | 0.013 |

Bench total (benches.supply_figures): **1.0705 mA** (op 0.5335 mA, end of record 0.5190 mA, record charge 69.70 pC; rest of period at the i_idle current); limit 2 mA, margin +0.929 mA (+46.5 % of limit).
Closure: top blocks (group top + rf) sum to 1.0705 mA, -0.0001 % of the metered deck's total; the same deck without meters (benches.supply) reads 1.0705 mA (-0.0020 %).
Lines (ctbv_timing less its metered parts; includes the header's bulk and the VDDS decap): operating point per line (op, one meter each) line80 0.02, line120 0.02, line160 0.02, line240 0.02 uA, their sum -0.000 uA off the derived static figure; the selected line80 averages 0.0120 mA, the three others only leak (0.0001 mA).
Timing half (ctbv_timing): static 0.4408 mA (95 %), switching 0.0236 mA (5 %) of 0.4644 mA.

### ss/hh -40C 1.98V

| block | inside | static (op) mA | switching mA | average mA | share | hand static | hand gated | hand C V f (C switched) | hand total |
|---|---|---|---|---|---|---|---|---|---|
| trig_win | top | 0.000 | 0.002 | 0.002 | 0.3 % | 0.000 | 0.000 | 0.002 (0.09 pF) | 0.002 |
| ctbv_timing | top | 0.373 | 0.021 | 0.393 | 48.5 % | 0.220 | 0.000 | 0.021 (1.27 pF) | 0.241 |
| dbuf | top | 0.000 | 0.037 | 0.037 | 4.6 % | 0.000 | 0.000 | 0.028 (1.44 pF) | 0.028 |
| decap_top | top | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| dac_steer | rf | 0.034 | 0.282 | 0.315 | 38.8 % | 0.040 | 0.125 | 0.079 (6.36 pF) | 0.244 |
| gilbert | rf | 0.026 | 0.037 | 0.064 | 7.9 % | 0.019 | 0.161 | 0.000 (0.00 pF) | 0.180 |
| outstage | rf | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ctrl_io | timing | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ptat_ref | timing | 0.034 | 0.000 | 0.034 | 4.2 % | 0.040 | 0.000 | 0.000 (0.00 pF) | 0.040 |
| ctbv_bias | timing | 0.339 | 0.000 | 0.339 | 41.8 % | 0.180 | 0.000 | 0.000 (0.00 pF) | 0.180 |
| tapmux | timing | 0.000 | 0.005 | 0.005 | 0.6 % | 0.000 | 0.000 | 0.005 (0.24 pF) | 0.005 |
| pulse_drive | timing | 0.000 | 0.004 | 0.004 | 0.5 % | 0.000 | 0.000 | 0.004 (0.20 pF) | 0.004 |
| lines | timing | 0.000 | 0.012 | 0.012 | 1.4 % | 0.000 | 0.000 | 0.013 (0.83 pF) | 0.013 |

Bench total (benches.supply_figures): **0.8119 mA** (op 0.4329 mA, end of record 0.4344 mA, record charge 50.78 pC; rest of period at the i_end current); limit 2 mA, margin +1.188 mA (+59.4 % of limit).
Closure: top blocks (group top + rf) sum to 0.8119 mA, +0.0001 % of the metered deck's total; the same deck without meters (benches.supply) reads 0.8120 mA (-0.0069 %).
Lines (ctbv_timing less its metered parts; includes the header's bulk and the VDDS decap): operating point per line (op, one meter each) line80 0.00, line120 0.00, line160 0.00, line240 0.00 uA, their sum -0.000 uA off the derived static figure; the selected line80 averages 0.0115 mA, the three others only leak (0.0000 mA).
Timing half (ctbv_timing): static 0.3729 mA (95 %), switching 0.0205 mA (5 %) of 0.3934 mA.

### ff/ll 125C 1.98V

| block | inside | static (op) mA | switching mA | average mA | share | hand static | hand gated | hand C V f (C switched) | hand total |
|---|---|---|---|---|---|---|---|---|---|
| trig_win | top | 0.000 | 0.002 | 0.002 | 0.1 % | 0.000 | 0.000 | 0.002 (0.09 pF) | 0.002 |
| ctbv_timing | top | 0.612 | 0.029 | 0.640 | 38.7 % | 0.340 | 0.000 | 0.021 (1.22 pF) | 0.361 |
| dbuf | top | 0.000 | 0.042 | 0.042 | 2.5 % | 0.000 | 0.000 | 0.028 (1.40 pF) | 0.028 |
| decap_top | top | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| dac_steer | rf | 0.107 | 0.604 | 0.712 | 43.1 % | 0.091 | 0.125 | 0.072 (6.16 pF) | 0.288 |
| gilbert | rf | 0.167 | 0.090 | 0.257 | 15.5 % | 0.025 | 0.161 | 0.000 (0.00 pF) | 0.187 |
| outstage | rf | 0.000 | 0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ctrl_io | timing | 0.000 | -0.000 | 0.000 | 0.0 % | 0.000 | 0.000 | 0.000 (0.00 pF) | 0.000 |
| ptat_ref | timing | 0.064 | -0.000 | 0.064 | 3.9 % | 0.091 | 0.000 | 0.000 (0.00 pF) | 0.091 |
| ctbv_bias | timing | 0.460 | -0.000 | 0.460 | 27.8 % | 0.249 | 0.000 | 0.000 (0.00 pF) | 0.249 |
| tapmux | timing | 0.003 | 0.006 | 0.010 | 0.6 % | 0.000 | 0.000 | 0.004 (0.23 pF) | 0.004 |
| pulse_drive | timing | 0.009 | 0.011 | 0.020 | 1.2 % | 0.000 | 0.000 | 0.004 (0.19 pF) | 0.004 |
| lines | timing | 0.075 | 0.012 | 0.087 | 5.2 % | 0.000 | 0.000 | 0.013 (0.80 pF) | 0.013 |

Bench total (benches.supply_figures): **1.6530 mA** (op 0.8859 mA, end of record 0.8041 mA, record charge 103.29 pC; rest of period at the i_idle current); limit 2 mA, margin +0.347 mA (+17.3 % of limit).
Closure: top blocks (group top + rf) sum to 1.6530 mA, +0.0002 % of the metered deck's total; the same deck without meters (benches.supply) reads 1.6531 mA (-0.0008 %).
Lines (ctbv_timing less its metered parts; includes the header's bulk and the VDDS decap): operating point per line (op, one meter each) line80 18.70, line120 18.74, line160 18.74, line240 18.74 uA, their sum -0.000 uA off the derived static figure; the selected line80 averages 0.0305 mA, the three others only leak (0.0562 mA).
Timing half (ctbv_timing): static 0.6116 mA (96 %), switching 0.0286 mA (4 %) of 0.6402 mA.

Largest static currents at ff/ll 125C 1.98V (pfets sourced from VDD/VDDS/VDDA, op):

| device | block | W/L um x m | gate | Id uA |
|---|---|---|---|---|
| x1.xtim.xmph | ctbv_timing | 5/0.15 x 40 | x1.enb_i | 611.6 |
| x1.xtim.xb.xmpw0 | ctbv_bias | 8/0.15 x 1 | x1.xtim.l0b | 240.0 |
| x1.xtim.xb.xmpp0 | ctbv_bias | 0.625/1 x 70 | x1.xtim.pgp | 121.4 |
| x1.xrf.xdac.xmhdr | dac_steer | 10/0.15 x 100 | x1.xrf.xdac.enb | 109.0 |
| x1.xtim.xb.xmpq0 | ctbv_bias | 0.625/1 x 59 | x1.xtim.xb.pgc | 83.8 |
| x1.xrf.xdac.xmp0 | dac_steer | 10/0.5 x 1 | x1.xrf.xdac.vbp | 67.9 |
| x1.xtim.xp.xmpo | ptat_ref | 5/1 x 4 | x1.xtim.pgp | 26.1 |
| x1.xrf.xmix.xmcmen | gilbert | 2/0.15 x 1 | x1.xrf.xmix.enb | 20.4 |
| x1.xtim.xp.xmpb | ptat_ref | 5/1 x 2 | x1.xtim.pgp | 13.1 |
| x1.xtim.xp.xmpa | ptat_ref | 5/1 x 2 | x1.xtim.pgp | 13.1 |
| x1.xtim.xb.xmpc | ctbv_bias | 5/1 x 2 | x1.xtim.xb.pgc | 10.0 |
| x1.xrf.xdac.xmsbl | dac_steer | 12/0.15 x 10 | x1.xrf.xdac.vdda | 8.2 |

## 2. Area (bounding boxes of the built layout, build/layout/shaper.gds)

Top: 346.42 x 336.41 um = **0.1165 mm2**; limit 0.1 mm2, margin -0.0165 mm2; hand (spec.hand_area) 0.0554 mm2. Top blocks' bboxes sum to 0.1069 mm2 (the rest, 0.0096 mm2, is channel and white space).

| block | w x h um | mm2 | share of top |
|---|---|---|---|
| ctbv_timing | 307.6 x 129.3 | 0.0398 | 34.1 % |
| shaper_cdec | 34.9 x 129.6 | 0.0045 | 3.9 % |
| gilbert_rf | 312.5 x 188.3 | 0.0588 | 50.5 % |
| dbuf | 64.9 x 45.9 | 0.0030 | 2.6 % |
| trig_win | 29.2 x 28.3 | 0.0008 | 0.7 % |

Inside ctbv_timing, placed cells: sum 0.0330 mm2 against the block's 0.0398 mm2.

| cell | w x h um | mm2 |
|---|---|---|
| ctbv_line | 94.8 x 30.0 | 0.0028 |
| ctbv_line | 94.8 x 30.0 | 0.0028 |
| ctrl_io | 83.7 x 24.8 | 0.0021 |
| ctbv_line | 94.8 x 30.0 | 0.0028 |
| ctbv_line | 94.8 x 30.0 | 0.0028 |
| ctbv_hdr | 116.8 x 29.9 | 0.0035 |
| ptat_ref | 95.1 x 50.2 | 0.0048 |
| tapmux | 85.0 x 39.9 | 0.0034 |
| ctbv_bias | 107.8 x 68.1 | 0.0073 |
| pulse_drive | 17.2 x 33.5 | 0.0006 |

Inside gilbert_rf, placed cells (outstage's coupling MIMs sit over dac_steer: the bboxes overlap): sum 0.0781 mm2 against the block's 0.0588 mm2.

| cell | w x h um | mm2 |
|---|---|---|
| dac_steer | 307.3 x 95.4 | 0.0293 |
| gilbert | 137.6 x 100.4 | 0.0138 |
| outstage | 214.2 x 163.3 | 0.0350 |

## 3. Tap load per tap (schematic, setting 0: line 80, tt 27C 1.80V)

Hand: gate capacitance on the net from the device sizes (Cox W L + overlap W, by block), and the diffusions on it; measured: node capacitance at the operating point (1 A AC into the net, Im(1/V)/omega at 100 MHz; it includes the driver's own diffusion and the Miller part of the loads' overlap). Route: every capacitor on the net (and its R-network nodes) in `qushape pex`'s extracted netlist (/work/wt-budget/build/pex/shaper.spice); it holds the devices' diffusion too where Magic extracts it as a capacitor.

| tap | stage | net | gate load fF (by block) | diffusion fF | hand total fF | AC measured fF | route fF (extracted) |
|---|---|---|---|---|---|---|---|
| T0 | line tap | x1.xtim.t0_0 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 37.8 |
| T0 | mux out TB | x1.xtim.tb0 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 62.4 |
| T0 | drive out DI | x1.di1 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 52.6 |
| T0 | dbuf out D | x1.d1 | 12.7 (dac_steer 12.7) | 29.9 | 42.6 | 59.8 | 131.1 |
| T1 | line tap | x1.xtim.t0_1 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 41.5 |
| T1 | mux out TB | x1.xtim.tb1 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 63.9 |
| T1 | drive out DI | x1.di2 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 46.5 |
| T1 | dbuf out D | x1.d2 | 38.1 (dac_steer 38.1) | 48.0 | 86.1 | 151.7 | 145.3 |
| T2 | line tap | x1.xtim.t0_2 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 42.5 |
| T2 | mux out TB | x1.xtim.tb2 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 66.2 |
| T2 | drive out DI | x1.di3 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 46.0 |
| T2 | dbuf out D | x1.d3 | 76.1 (dac_steer 76.1) | 79.3 | 155.4 | 283.5 | 177.1 |
| T3 | line tap | x1.xtim.t0_3 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 43.9 |
| T3 | mux out TB | x1.xtim.tb3 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 64.0 |
| T3 | drive out DI | x1.di4 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 43.7 |
| T3 | dbuf out D | x1.d4 | 76.1 (dac_steer 76.1) | 79.3 | 155.4 | 327.3 | 190.9 |
| T4 | line tap | x1.xtim.t0_4 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 40.5 |
| T4 | mux out TB | x1.xtim.tb4 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 62.4 |
| T4 | drive out DI | x1.di5 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 41.8 |
| T4 | dbuf out D | x1.d5 | 38.1 (dac_steer 38.1) | 48.0 | 86.1 | 173.6 | 164.9 |
| T5 | line tap | x1.xtim.t0_5 | 23.1 (lines 17.6, tapmux 5.5) | 8.1 | 31.2 | 25.2 | 42.6 |
| T5 | mux out TB | x1.xtim.tb5 | 22.6 (tapmux 3.6, pulse_drive 19.0) | 7.6 | 30.2 | 26.6 | 63.5 |
| T5 | drive out DI | x1.di6 | 25.4 (dbuf 25.4) | 7.3 | 32.7 | 30.4 | 36.1 |
| T5 | dbuf out D | x1.d6 | 12.7 (dac_steer 12.7) | 29.9 | 42.6 | 81.7 | 142.4 |

Device constants at this corner (one-device probe): nfet Cox 7.83 fF/um2, overlap 0.341 fF/um, diffusion 0.700 fF/um, Ion 476 uA/um; pfet Cox 7.50 fF/um2, overlap 0.231 fF/um, diffusion 0.462 fF/um, Ion 183 uA/um.

## 4. Jitter (tt 125C 1.62V, the jitter row's condition)

tb_jitter today (line 240's seven delay cells with their NB noise, ideal trigger edge): **0.767 ps** over 20 edges; limit 2 ps.

Stages the bench does not hold, hand per block (worst tap): thermal drain noise of each stage's driver over its slew, sigma_t^2 = 2 k T gamma C VDD / (Vov I^2), C the net's gates + diffusions, I the widest single driver at its on-current (probe), Vov = VDD - 0.45 V, gamma from design.yaml; root sum square over the stages.

| block | stages | hand ps |
|---|---|---|
| trig_win | 8 | 0.152 |
| tapmux | 3 | 0.086 |
| pulse_drive | 1 | 0.013 |
| dbuf | 2 | 0.020 |
| dac_steer | 2 | 0.029 |
| all not held (RSS) | 16 | 0.179 |

Bench + not-held stages (RSS): 0.788 ps; limit 2 ps, margin +1.212 ps. Not in any figure here: supply and substrate noise, the PB (pfet starve) noise of the line, flicker noise.
