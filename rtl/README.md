# Controller RTL

The RTL of dldo_ctrl is placed here. It is not written yet, and signoff/pending lists it.
