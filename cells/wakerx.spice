* Wake receiver top
.subckt wakerx VDD VSS INP INN IBIAS ITH CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF SHORT CALSEL D

* bias
Xbias VDD VSS IBIAS nbc nbp pbc pbp bias

* signal path
Xpreamp VDD VSS INP INN SHORT o1p o1n TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF nbc nbp pbc pbp preamp
Xgain VDD VSS o1p o1n o2p o2n nbc nbp pbc pbp gainstage
Xenv VDD VSS o2p o2n ITH env envref c2p c2n nbc nbp pbc pbp envdet
Xcomp VDD VSS env envref c2p c2n CALSEL CLK D nbc nbp pbc pbp comparator

* bias lines run the length of the macro
Cw_nbc nbc VSS 20f $ wire estimate
Cw_nbp nbp VSS 20f $ wire estimate
Cw_pbc pbc VSS 20f $ wire estimate
Cw_pbp pbp VSS 20f $ wire estimate
.ends
