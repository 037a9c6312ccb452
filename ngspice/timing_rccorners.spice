* timing_rccorners.spice -- FET corner x res/cap corner libraries for the timing benches
* sections <fet>_<rc>: fet in tt ss ff sf fs, rc nn (nominal) hh (res high, cap high) ll (res low, cap low)
* generated from the kit's own include files (paths for PDK_ROOT=/opt/pdk); use: .lib timing_rccorners.spice ss_hh
.lib tt_nn
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.endl tt_nn

.lib tt_hh
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.endl tt_hh

.lib tt_ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.endl tt_ll

.lib ss_nn
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.endl ss_nn

.lib ss_hh
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.endl ss_hh

.lib ss_ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.endl ss_ll

.lib ff_nn
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.endl ff_nn

.lib ff_hh
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.endl ff_hh

.lib ff_ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.endl ff_ll

.lib sf_nn
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.endl sf_nn

.lib sf_hh
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.endl sf_hh

.lib sf_ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.endl sf_ll

.lib fs_nn
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.endl fs_nn

.lib fs_hh
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.endl fs_hh

.lib fs_ll
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.endl fs_ll
