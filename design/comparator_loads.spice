* estimated wire loads of the comparator's port nets, for benches that simulate its schematic

* the drawn core carries its own wiring in the extracted netlist, so these stay out of the
* schematic that lvs compares. the internal nets cs, lp and ln (about 1 fF each) cannot be
* reached from here and are left out.
.subckt comparator_loads ip in tg outp outn vss
cw_ip ip vss 1f
cw_in in vss 1f
cw_tg tg vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
.ends
