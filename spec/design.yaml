# Design parameters of the shaper that the hand analysis and the behavioural
# model read.  They are the designer's choices (sizes, currents, ratios), not
# measured results; every figure derived from them lives in qushape.spec.
# Device data (mismatch coefficients, leakage, noise) is in `device:` with its
# provenance.
# Supply, temperatures, corners, R/C pairs, LO frequencies, pulse rate, Monte
# Carlo runs and seeds are conditions of the spec: spec/shaper.yaml alone.
device:
  source: "recipes/toolchain.md (measured on this kit) and build/hand ngspice probes"
  # Pelgrom: nfet_01v8 2/0.5 um at Vgs=Vds=0.9 V gave sigma(Id)=3.0 % (400 MC runs).
  mc_ref: {w: 2.0, l: 0.5, sigma_id: 0.030}
  a_vt_mv_um: 5.0          # nfet_01v8 threshold mismatch, mV*um (kit mismatch model, consistent with mc_ref)
  ioff_n_a_per_um: 2.0e-10 # nfet_01v8 l=0.15, Vds=1.98 V, ff, 125 C (probe)
  ioff_p_a_per_um_l05: 3.6e-13 # pfet_01v8 l=0.5, same corner (probe); l=0.15 leaks 2.1e-7 A/um
  mim_f_per_um2: 2.0e-15
  r_sheet_high_po: 319.0   # ohm/sq, res_high_po_0p35 l=10 gave 10.9 kohm
  # first-order device spreads over the corner plan (the supply's comes from the spec's conditions);
  # res_high_po (+-14 %) and MIM (+-11.5 %) move only in the kit's ll/hh/hl/lh sections
  spread: {r_poly: 0.14, c_gate: 0.05, mim: 0.115}
delay:
  settings_ps: [80, 120, 160, 240]
  intervals: 5             # taps T0..T5, cell k conducts from T(k-1) to T(k)
  inverters_per_tap: 2
  # current-starved inverter: tap delay ~ 2 * C_node * (VDD/2) / I_bias
  c_node_ff: 12.0
  # bias current is set ~1/R (constant-gm style); delay ~ C*VDD/I
  sens: {vdd: 1.0, r_poly: 1.0, c_gate: 1.0}
  noise_gamma: 0.667
  vov_starve: 0.20
  # steering-edge 10-90 % rise as a fraction of tau: the starved stages slew
  # in proportion to their own delay
  edge_rise_frac: 0.5
  t_first_ps: 150          # trigger to T0 through input buffer and mux
dac:
  weights: [1, 2, 4, 2, 1]
  # one weight unit = 10 base devices pfet_01v8_lvt 10/0.5 (xschem/dac_steer.sch)
  unit: {w: 10.0, l: 0.5, m: 10}
  vov: 0.35
  iunit_ua: 500.0          # per weight unit, 25 x IREF_DAC (20 uA)
  dummies: 2
mixer:
  # current-mode Gilbert (xschem/gilbert.sch): DAC current + pedestal mirrored
  # x3 into tail A, pedestal alone into tail B; the quad cancels the pedestal.
  mirror_k: 3
  pedestal_ua: 150.0
  # tail at the envelope peak = K (4 Iu + Iped) = 6.45 mA, of which the
  # envelope part K 4 Iu (eta = 0.93) is commuted; the pedestal cancels
  i_tail_ma: 6.45
  eta: 0.93
  tail_mismatch: {pedestal_devices: 3, mirror_diode_um2: 25.2, mirror_tail_um2: 75.6, vov: 0.20}   # 24 and 72 x 3/0.35
  r_load_ohm: 299.0        # res_high_po 5.73 x 4 per side to VDD
  r_ext_diff_ohm: 100.0
  c_out_ff: 300.0          # per side at the quad drains: quad, load, MIM bottom plate
  c_couple_pf: 3.64        # output coupling MIM per side (2 x 30x30 um)
  lo: {amp_v: 1.0, vsw: 0.15}   # 0.5 V peak per side
  tail_gated: true
  window_ns: 2.5           # WIN: 0.7 ns lead + 5 tau_max + 0.6 ns lag
bias:
  i_static_ua: 250.0       # PTAT core, delay-line bias, IREF mirror, LO-bias divider
  pulldown_ohm: 200.0e+3    # select/enable pull-down (long-L nfet), effective
  footer_w_um: 600.0       # total nfet width standing off VDD when disabled
area:
  mim_coupling_pf: 9.1     # 2 x 3.64 pF output + 2 x 0.8 pF LO coupling
  mim_decap_pf: 20.0
  fet_um2: 6000.0          # sum of FET active area incl. dummies (DAC units 100 x 5 um2)
  res_um2: 400.0
  pnp_um2: 1200.0   # 9 pnp_05v5 W3p40 cells with spacing
  routing_factor: 2.5
