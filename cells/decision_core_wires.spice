* decision core with estimated wire loads

* The same subcircuit as decision_core.spice, for schematic benches only. The
* drawn cell's extraction carries its own wiring, so its configuration lists
* decision_core.spice and ringosc.spice instead.

* inp takes the top plate that rises for a positive residue
.subckt decision_core inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd vss
Xcmp inp inn ckc ibias outp outn vdd vss comparator
Xtc outp outn strobe tcp tcn vdd vss timecomp
Xosc en trim0 trim1 trim2 trim3 trim4 sel0 sel1 ckc strobe ck_int ibias vdd vss ringosc

* wire loads between the three blocks
XWckc ckc vss cparasitic c=5f
XWstrobe strobe vss cparasitic c=3f
XWoutp outp vss cparasitic c=2f
XWoutn outn vss cparasitic c=2f
XWibias ibias vss cparasitic c=3f
.ends decision_core
