# Flow configuration

The ORFS configuration of dldo_ctrl on ihp-sg13g2 is placed here. It is not written yet, and signoff/pending lists it.
