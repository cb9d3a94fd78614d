* lonca_analog: sampler, two capacitor arrays and the comparator core

.subckt lonca_analog vinp vinn vrefp vrefn clk sample cal comp_en
+ trim5 trim4 trim3 trim2 trim1 trim0
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ outp outn vdd vss

xsampler vinp vinn topp topn sample cal vdd vss sampler

* the n array is the same cell with hi and lo exchanged
xcdacp topp hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp vrefn vdd vss cdac
xcdacn topn lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp vrefn vdd vss cdac

xcore topp topn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss core

* top-plate routing from the arrays to the comparator, wire estimate
cw_topp topp vss 12f
cw_topn topn vss 12f
.ends
