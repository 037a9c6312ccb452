* rf_leak: LO leakage with the window open and no pulse (MC over mismatch), or disabled current (en=0) (tb_leak)
.lib @LIB@ @CORNER@
.include @NET@/tb_leak.spice
.param vdd=@VDD@ en=@EN@ iref={@IREF@*en} win={en} tlead=0.2n tlag=20n tau=80p tr=20p per=@PER@ t0=0.2n
.param d1=0 d2=0 d3=0 d4=0 d5=0 alo={@ALO@*en} flo=@FLO@ ph=0 rload=50
.temp @TEMP@
.control
set num_threads=1
set appendwrite
setseed @SEED@
let run = 0
if @EN@ = 0
  op
  let ioff = i(vvdd)
  print ioff
  quit
end
while run < @RUNS@
  mc_source
  tran 2p 3n
  let vdiff = v(outp)-v(outn)
  wrdata leak.txt vdiff
  let run = run + 1
end
.endc
.end
