* qushape: ideal-source bench of the Verilog-A behavioural shaper
* Fields in braces are filled by qushape.sim.va from the model parameters
.model shp shaper_beh tau={tau} w1={w1} w2={w2} w3={w3} w4={w4} w5={w5}
+ e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} iunit={iunit} t0={t0}
+ t_trig={t_trig} t_first={t_first} i_tail={i_tail} eta={eta} peak_units={peak_units}
+ r_load={r_load} c_side={c_side} c_couple={c_couple} vsw={lo_vsw} lo_leak={lo_leak} tstep={dt}
Vlo lop lon sin(0 {lo_amp} {f_lo} 0 0 {lo_phase_deg})
Rlo lon 0 1
N1 lop lon outp outn env shp
Rload outp outn {r_ext}
Rcm1 outp 0 {r_cm}
Rcm2 outn 0 {r_cm}
.control
pre_osdi {osdi}
tran {dt} {t_stop} 0 {dt}
linearize v(outp) v(outn) v(env)
set wr_singlescale
set wr_vecnames
wrdata {out} v(outp,outn) v(env)
quit
.endc
.end
