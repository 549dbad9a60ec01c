* Small macro netlist for tests/test_model_bench.py: three kinds of block,
* one line continued, one instance in capitals, a nested subcircuit before it.
.subckt leaf A B
R1 A B 1k
.ends leaf

.subckt dr_macro A B C VDD VSS
XSEL A B VDD
+ VSS selector
xcol0 A C VDD VSS column
XCOL1 A C VDD VSS column_wired
XCOL2 A C VDD VSS column_wired
XCOL3 A C VDD VSS Column_Wired
CWIRE A VSS 10f
R2 A B 1k
.ends dr_macro
