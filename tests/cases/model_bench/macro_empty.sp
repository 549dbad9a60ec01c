* Macro netlist that places no subcircuit, for tests/test_model_bench.py
.subckt dr_macro A VSS
CWIRE A VSS 10f
.ends dr_macro
