* arch_lofront: parameters of the LO front-end bench xschem/tb_arch_lofront.sch (rendered by qushape.arch.lofront)
* en: EN as a fraction of vdd; alo: LO amplitude per side (V peak); rsrc: LO source resistance per side (the
* mixer bench's); cload: ideal load on the last divider output and on the dummy divider's output
.param en=@EN@ alo=@ALO@ flo=@FLO@ rsrc=@RSRC@ cload=@CLOAD@
