.subckt enarep VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS CLK RST_N TM CMP SLEEP
+ TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DONE TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 FAILSAFE
xctrl CLK RST_N TM CMP SLEEP TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 pd DONE
+ TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDDL VSS enarep_ctrl
xcore VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS pd TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 FAILSAFE
+ enarep_core
.ends enarep

* NORMAL MODE ONLY
* Benches that keep TM low use the logic as the cells that act there, since the whole gate netlist
* would nearly treble their run time.
.subckt enarep_normal VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS CLK RST_N TM CMP SLEEP
+ TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DONE TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 FAILSAFE
xctrl CLK RST_N TM CMP SLEEP TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 pd DONE
+ TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDDL VSS enarep_ctrl_normal
xcore VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS pd TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 FAILSAFE
+ enarep_core
.ends enarep_normal

.subckt enarep_core VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS PD TRIM3 TRIM2 TRIM1 TRIM0 FAILSAFE

* CONTROL LEVEL SHIFTERS
xls_pd PD pd_h pdb_h i_cmref VDDL VDD VSS ls_pd
xls_trim3 TRIM3 trim_h3 trimb_h3 VDDL VDD VSS ls_up
xls_trim2 TRIM2 trim_h2 trimb_h2 VDDL VDD VSS ls_up
xls_trim1 TRIM1 trim_h1 trimb_h1 VDDL VDD VSS ls_up
xls_trim0 TRIM0 trim_h0 trimb_h0 VDDL VDD VSS ls_up

* BIAS AND COMMON-MODE REFERENCE
xbias IBIAS pd_h pdb_h i_rx i_cmref i_dac_a i_cmfb_a i_dac_b i_cmfb_b i_fs VDD VSS bias
xcmref vref i_cmref pd_h pdb_h VDD VSS cmref

* RECEIVER AND OPEN-LINE FAIL-SAFE
xrx INP INN rx_out rx_outb i_rx pd_h pdb_h VDD VSS rx_core
xfs INP INN i_fs pd_h pdb_h fs_h fsb_h VDD VSS failsafe
xls_fs fs_h FAILSAFE VDDL VSS ls_down

* DRIVERS
xdrv_a rx_out rx_outb OAP OAN trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_a i_cmfb_a pd_h pdb_h fs_h VDD VSS drv
xdrv_b rx_out rx_outb OBP OBN trim_h3 trim_h2 trim_h1 trim_h0 trimb_h3 trimb_h2 trimb_h1 trimb_h0
+ vref i_dac_b i_cmfb_b pd_h pdb_h fs_h VDD VSS drv

.ends enarep_core
