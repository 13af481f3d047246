.subckt enarep VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS CLK RST_N TM CMP SLEEP
+ TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 DONE TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 FAILSAFE
.ends enarep
