* the routed logic on the kit's transistor cells with each net's SPEF capacitance, by scripts/routed_netlist.py
.subckt tiny clk a_1_ a_0_ rst_n q y_1_ y_0_ vdd vss
x_1_ _0_ a_1_ a_0_ vdd vss sg13g2_nand2_1
xstate_0___DFF_PN0_ state_0_ clk _0_ rst_n vdd vss sg13g2_dfrbpq_1
x_2_ q state_0_ vdd vss sg13g2_inv_1
vassign0 y_0_ q 0
vassign1 y_1_ _0_ 0
cwire0 _0_ vss 3e-15
cwire1 a_0_ vss 4e-16
cwire2 a_1_ vss 6e-16
cwire3 clk vss 2e-15
cwire4 q vss 2.5e-15
cwire5 rst_n vss 1e-16
cwire6 state_0_ vss 1.2e-15
.ends
