* core: comparator, trim and phase generator

.subckt core inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss
xphase clk comp_en tg amp ampb lat clrb vdd vss phasegen
xcomp inp inn ip in amp ampb lat clrb tg outp outn vdd vss comparator
xtrim ip in trim5 trim4 trim3 trim2 trim1 trim0 cal vdd vss trim
.ends
