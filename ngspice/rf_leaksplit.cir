* rf_leaksplit: LO leakage with the window open and no pulse (MC over mismatch, tb_leak), with the
* tail, mirror-diode and pedestal-source currents of each run, to split the leak by its source
.lib @LIB@ @CORNER@
.include @NET@/tb_leak.spice
.param vdd=@VDD@ en=1 iref=@IREF@ win=1 tlead=0.2n tlag=20n tau=80p tr=20p per=@PER@ t0=0.2n
.param d1=0 d2=0 d3=0 d4=0 d5=0 alo=@ALO@ flo=@FLO@ ph=0 rload=50
.temp @TEMP@
.control
set num_threads=1
set appendwrite
setseed @SEED@
let run = 0
save v(outp) v(outn) @TA@ @TB@ @DA@ @DB@
while run < @RUNS@
  mc_source
  tran 2p 3n
  let vdiff = v(outp)-v(outn)
  let ta = @TA@
  let tb = @TB@
  let da = @DA@
  let db = @DB@
  wrdata split.txt vdiff ta tb da db
  let run = run + 1
end
.endc
.end
