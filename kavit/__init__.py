"""SKY130 layout primitives and the kavit_dac block."""
