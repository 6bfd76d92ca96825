# Capacitance and conductance that the block's layout adds on TANK against its
# schematic, from signoff's RC netlist; written by blocks/bandpass/parasitics.tcl
# (make bandpass-load)
set tank_load {
    run {2026-12-24, ss at 85 C and 1.14 V, signoff's RC netlist of the layout of commit 0333be0; VTUNE 0.2 V at 72.9 uA and 914.0 MHz, VTUNE 0.6 V at 71.0 uA and 900.0 MHz, VTUNE 0.8 V at 145.6 uA and 841.0 MHz}
    capacitance {0.2 3.222e-13 0.6 2.922e-13 0.8 2.677e-13}
    conductance {0.2 0.000496 0.6 0.0006087 0.8 0.0008644}
}
