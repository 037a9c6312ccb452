# One budget for the architecture decisions (docs/architecture.md) and the design issues after them.
# Per block: `today`, the figure of the design on main, measured (source named in each column), and
# `allocation`, what the next design issue on that block must stay inside.  tests/test_budget.py sums
# each column's allocations against the spec row's limit (qushape.gates.limits) and its today figures
# against the measured total.  Allocations move only by a written reason in docs/architecture.md.
supply_ma:
  row: supply_avg
  combine: sum
  where: "ff/ll 125 C 1.98 V, setting 0, 2 GHz LO, 10 MHz (the supply row's worst gate corner)"
  source: "reports/arch/budget_today.md (a 0 V meter per block on the supply bench); total 1.653 mA"
  total_today: 1.653
  blocks:
    timing_core: {today: 0.640, allocation: 0.55}   # ctbv_timing: bias 0.460, PTAT 0.064, 4 lines 0.087 (3 only leak), mux+drive 0.030
    lo_front:    {today: 0.0,   allocation: 0.03}   # squarer + dividers, calibration bursts only (5 us every 0.1 ms: 0.022 mA)
    dbuf:        {today: 0.042, allocation: 0.05}
    trig_win:    {today: 0.002, allocation: 0.01}
    dac_steer:   {today: 0.712, allocation: 0.75}
    gilbert:     {today: 0.257, allocation: 0.30}
    outstage:    {today: 0.0,   allocation: 0.0}
    reserve:     {today: 0.0,   allocation: 0.31}
area_mm2:
  row: area
  combine: sum
  where: "block bounding boxes of the built layout"
  source: "reports/arch/budget_today.md (build/layout/shaper.gds); top 346.4 x 336.4 um"
  total_today: 0.1165
  blocks:
    timing_core: {today: 0.0398, allocation: 0.0340}   # one 23-cell calibrated line, no tap mux, trim DAC + calibration logic 0.0035
    lo_front:    {today: 0.0,    allocation: 0.0005}   # squarer + 4 TSPC dividers, 427 um2 by hand
    gilbert_rf:  {today: 0.0588, allocation: 0.0470}   # dac_steer is 60 % empty (docs/layout-top.md): issue 13
    dbuf:        {today: 0.0030, allocation: 0.0030}
    trig_win:    {today: 0.0008, allocation: 0.0010}
    shaper_cdec: {today: 0.0045, allocation: 0.0045}
    channel:     {today: 0.0096, allocation: 0.0075}   # routing channel and white space between blocks
    reserve:     {today: 0.0,    allocation: 0.0020}
jitter_ps:
  row: jitter
  combine: rss
  where: "tt 125 C 1.62 V, setting 3 (the jitter row's condition), rms"
  source: "tb_jitter (the line) and the hand figures of reports/arch/budget_today.md and reports/arch/lofront.md"
  total_today: 0.788
  blocks:
    line:          {today: 0.767, allocation: 1.2}   # tb_jitter, 20 edges
    other_stages:  {today: 0.179, allocation: 0.5}   # trig_win, tap mux, drive, dbuf, DAC drivers (hand, rss)
    lo_front:      {today: 0.0,   allocation: 0.5}   # off after calibration; 0.19-0.50 ps if it ever runs during a pulse
    timing_core:   {today: 0.0,   allocation: 0.5}   # trim DAC noise on the held bias, calibration logic idle
tap_load_ff:
  # one line tap net in place (gates + diffusion + route): the load the timing core's cell is sized for
  # (docs/architecture.md); the DAC drive (issue 13) must present no more
  cap: {value: 25.0, why: "the calibrated line's cell is sized for 25 fF per tap (docs/architecture.md)"}
  combine: sum
  where: "a line tap net, setting 0"
  source: "reports/arch/budget_today.md: gates 23.1 + diffusion 8.1 (AC 25.2) in the schematic, 38-44 route with diffusion extracted"
  total_today: 67.0
  blocks:
    gates:           {today: 23.1, allocation: 12.0}   # next cell 17.6 + NOR4 5.5 today; one drive inverter input after
    route_diffusion: {today: 43.9, allocation: 13.0}   # extracted (largest tap); no mux: the drive sits beside the line
ci_minutes:
  # wall minutes of `.ci/run` on 2 cores: install, then make test's two workers side by side (the gate
  # beside the other files), so the wall time is install + the larger worker's sum
  cap: {value: 60.0, why: "the mission: CI ends within 60 minutes"}
  combine: workers
  where: "clean clone, 2 cores (taskset), empty HOME, on the session-8 machine (8 x AMD EPYC, the pace of the session-7 one, whose serial
    suite took 96 min where the official CI took 62: these minutes are about 1.5x the official CI's)"
  source: "junit times printed by scripts/test_minutes.py at the end of make test: 38.5 min wall in all
    (install 0.6, gate worker 37.9, the other worker 37.2); test_arch.py came after that run (0.01)"
  total_today: 38.5
  install: {today: 0.6, allocation: 2.0}
  workers:
    gate:
      test_gate.py:                {today: 31.54, allocation: 43.6}
      test_layout_rf.py:           {today: 2.87, allocation: 3.8}
      test_layout_timing.py:       {today: 3.53, allocation: 3.8}
    rest:
      test_extracted.py:           {today: 15.83, allocation: 17.2}
      test_cli_layout.py:          {today: 7.48, allocation: 10.8}
      test_cli.py:                 {today: 3.53, allocation: 4.5}
      test_agree.py:               {today: 2.24, allocation: 2.9}
      test_layout_blocks2.py:      {today: 1.05, allocation: 2.6}
      test_layout_blocks.py:       {today: 0.80, allocation: 2.4}
      test_layout_top.py:          {today: 1.39, allocation: 1.7}
      test_views2.py:              {today: 1.50, allocation: 1.6}
      test_delay_line.py:          {today: 0.74, allocation: 1.0}
      test_gate_limits_layout.py:  {today: 0.70, allocation: 0.9}
      test_layout_flow.py:         {today: 0.40, allocation: 0.8}
      test_sim_corners.py:         {today: 0.40, allocation: 0.6}
      test_dac_schematic.py:       {today: 0.58, allocation: 0.5}
      test_house_rules.py:         {today: 0.20, allocation: 0.5}
      test_float_pin.py:           {today: 0.14, allocation: 0.2}
      test_va.py:                  {today: 0.12, allocation: 0.2}
      test_arch_cml.py:            {today: 0.06, allocation: 0.1}
      test_model.py:               {today: 0.06, allocation: 0.1}
      test_plans.py:               {today: 0.02, allocation: 0.1}
      test_arch_lofront.py:        {today: 0.01, allocation: 0.1}
      test_arch_budget_today.py:   {today: 0.00, allocation: 0.1}
      test_budget.py:              {today: 0.00, allocation: 0.1}
      test_replay.py:              {today: 0.01, allocation: 0.1}
      test_arch_dll.py:            {today: 0.00, allocation: 0.1}
      test_views.py:               {today: 0.00, allocation: 0.1}
      test_arch_calhold.py:        {today: 0.00, allocation: 0.1}
      test_arch.py:                {today: 0.01, allocation: 0.1}
      test_gates.py:               {today: 0.00, allocation: 0.1}
      test_hand.py:                {today: 0.00, allocation: 0.1}
      test_measure.py:             {today: 0.00, allocation: 0.1}
      test_phase.py:               {today: 0.00, allocation: 0.1}
      test_tapdelay_parse.py:      {today: 0.00, allocation: 0.1}
