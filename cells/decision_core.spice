* decision core

* Devices only, as drawn. Schematic benches list decision_core_wires.spice in
* place of this file, which adds the estimated wire loads.

* inp takes the top plate that rises for a positive residue
.subckt decision_core inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd vss
Xcmp inp inn ckc ibias outp outn vdd vss comparator
Xtc outp outn strobe tcp tcn vdd vss timecomp
Xosc en trim0 trim1 trim2 trim3 trim4 sel0 sel1 ckc strobe ck_int ibias vdd vss ringosc
.ends decision_core
