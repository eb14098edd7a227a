* stand-in of the comparator's extracted netlist
.subckt comparator vdd vss vclamp vlim nk dk
Cw0 nk vss 1e-14
Cw1 dk nk 2.5f
Cw2 vdd vss 1f
.ends
