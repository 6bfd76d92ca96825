# Capacitance and conductance that the block's layout adds on TANK against its
# schematic, from signoff's RC netlist; written by blocks/bandpass/parasitics.tcl
# (make bandpass-load)
set tank_load {
    run {2026-12-24, ss at 85 C and 1.14 V, signoff's RC netlist of the layout of commit f132364 with uncommitted changes; VTUNE 0.2 V at 73.2 uA and 913.7 MHz, VTUNE 0.6 V at 71.1 uA and 900.0 MHz, VTUNE 0.8 V at 149.1 uA and 840.7 MHz}
    capacitance {0.2 3.223e-13 0.6 2.922e-13 0.8 2.683e-13}
    conductance {0.2 0.0004962 0.6 0.0006089 0.8 0.0008722}
}
