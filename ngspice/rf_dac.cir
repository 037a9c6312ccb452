* rf_dac: DAC cell currents, each cell steered on alone (DC), optional MC (tb_dac); rendered by qushape.sim.dac
* per run: ped (current into SA, all cells off), isup (supply), iref (ptat_ref current into IREF_DAC, read by VIREF),
* then c1..c5 (current into SA with that cell alone on, pedestal included)
.lib @LIB@ @CORNER@
.include @NET@/tb_dac.spice
.param vdd=@VDD@ en=1 win=1 vsa=0.75
.temp @TEMP@
.control
set num_threads=1
setseed @SEED@
let mc = @MC@
let run = 0
while run < @RUNS@
  if mc > 0
    mc_source
  end
  op
  let ped = i(vsa)
  let isup = -i(vvdd)
  let iref = i(viref)
  print ped
  print isup
  print iref
  alter vd1 = @VDD@
  op
  let c1 = i(vsa)
  print c1
  alter vd1 = 0
  alter vd2 = @VDD@
  op
  let c2 = i(vsa)
  print c2
  alter vd2 = 0
  alter vd3 = @VDD@
  op
  let c3 = i(vsa)
  print c3
  alter vd3 = 0
  alter vd4 = @VDD@
  op
  let c4 = i(vsa)
  print c4
  alter vd4 = 0
  alter vd5 = @VDD@
  op
  let c5 = i(vsa)
  print c5
  alter vd5 = 0
  let run = run + 1
end
.endc
.end
