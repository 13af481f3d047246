.subckt drv IN INB OP ON TRIM3 TRIM2 TRIM1 TRIM0 TRIMB3 TRIMB2 TRIMB1 TRIMB0 VREF IDAC ICMFB
+ PD_H PDB_H FS_H VDD VSS
xpredrv IN INB HIGHP HIGHN LOWP LOWN PD_H PDB_H FS_H VDD VSS drv_predrv
xcore OP ON HIGHP HIGHN LOWP LOWN TRIM3 TRIM2 TRIM1 TRIM0 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ SENSE SINK_GATE IDAC PD_H PDB_H VDD VSS drv_core
xamp SENSE VREF SINK_GATE ICMFB PD_H PDB_H VDD VSS cmfb_amp
.ends drv
