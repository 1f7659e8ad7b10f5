# Controller testbenches

The Icarus and Verilator testbenches of dldo_ctrl are placed here. They are not written yet, and signoff/pending lists them.
