# Capacitance and conductance that the tiles' extracted view adds on TANK,
# written by blocks/bandpass/parasitics.tcl (make bandpass-parasitics)
set tank_parasitics {
    run {2026-12-23, ss at 85 C and 1.14 V, the view of commit 3363f4c at IQ 7.11291e-05 A}
    capacitance {0.4 2.335e-13 0.6 2.17e-13 0.8 1.827e-13}
    conductance {0.4 0.0002917 0.6 0.0003803 0.8 0.0005008}
}
