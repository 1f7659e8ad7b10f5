# Abstracts

The committed LEF of dldo_top is placed here once the macro is laid out. signoff/pending lists it.
