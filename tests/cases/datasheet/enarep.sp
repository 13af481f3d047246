.subckt enarep VDD VDDL VSS INP INN OAP OAN OBP OBN IBIAS PD TRIM3 TRIM2 TRIM1 TRIM0
.ends enarep
