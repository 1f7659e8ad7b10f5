# Verilog-A model

models/dldo.va, the behavioural model of the regulator, is placed here. It is not written yet, and signoff/pending lists it.
