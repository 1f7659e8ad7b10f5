# Block descriptions

The design.json of each hardened block is placed here. None is written yet, and signoff/pending lists dldo_ctrl.
