* rf_mixer: DAC envelope + Gilbert mixer diff output into 2 x 50 ohm (tb_mixer); rendered by qushape.sim.rf
.lib @LIB@ @CORNER@
.include @NET@/tb_mixer.spice
.param vdd=@VDD@ iref=@IREF@ en=1 win=1 tlead=@TLEAD@ tlag=@TLAG@ tau=@TAU@ tr=20p per=@PER@ t0=@T0@
.param d1=1 d2=1 d3=1 d4=1 d5=1 alo=@ALO@ flo=@FLO@ ph=@PH@ rload=50
.temp @TEMP@
.control
set num_threads=1
save v(outp) v(outn) i(vama) i(vvdd) @TAIL@ @TAILB@
tran 1p @TSTOP@
let vdiff = v(outp)-v(outn)
wrdata wave.txt vdiff i(vama) i(vvdd) @TAIL@ @TAILB@
.endc
.end
