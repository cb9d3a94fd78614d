Design failures
===============

Each failure met while the converter was brought up, with its cause and the fix. Figures are from schematic
simulations at the corner named.

Sampler
-------

Plain transmission gate at ss_cold
   A 10 um / 10 um transmission gate measured about 3.5 kohm for inputs between 0.45 and 0.6 V at ss_cold, and
   20 um / 30 um still gave 1.5 kohm with a spread that put HD3 near -38 dBc. Both devices are close to threshold
   there. Fix: the NMOS gate is bootstrapped to a constant vdd above its source, with the PMOS and the half-size
   dummies kept.

Hold glitch from the switched well
   A step of the input while holding kicked the PMOS well, held by a 0.5 um switch, and the NMOS gate, held by a
   2 um discharge device, onto the top plate (1.13 mV at tt). Fix: a 4 um well switch to vdd and a 6 um guard and
   discharge pair.

Held charge leaking into a switched channel
   With the PMOS well tied to the input, an input that falls from 0.8 V to 0 V during the hold forward-biases the
   well junction under the held top plate (79 mV of droop in ``sampler_hold`` at tt). Fix: the well follows the
   input only while tracking and is tied to vdd while holding (0.26 mV at tt).

Hold leakage at ff_hot
   At ff_hot the off NMOS devices leaked about 26 nA per side through a 20 um main switch and 5 nA through the
   short at Vgs = 0 and Vds = 0.8 V, so ``sampler_hold`` lost 2.47 mV over 60 ns against the 0.4 mV row. A longer
   channel leaks more in this PDK, because of its halo implants, and a stacked main switch was worse (0.60 mV),
   because its floating middle node is pulled below ground by charge injection and turns the plate-side device on.
   Fix: the bootstrapped NMOS has far more conductance than tracking needs, so it was narrowed to 1.8 um, the PMOS
   to 1 um (which also flattens R(0.4 + x) + R(0.4 - x)), the dummies to half of those, and the short's NMOS became
   two 6 um devices in series. The droop at ff_hot is now 0.34 mV, the worst on-resistance 733 ohm at ss_cold, the
   HD3 estimate -63 dBc at ss_cold, and the sampler's top-plate parasitic 14 fF a side.

Narrow switches leave the plates floating
   After the narrowing, ``cdac_pair`` failed its operating point at tt. Fix: its top plates start at vcm with
   ``.ic``, as in ``sampler_hold`` and ``adc_dc``.

Capacitive DAC
--------------

Operating point of a floating array
   One cap_cmim with m = 512 on a floating plate gave NaN in every node of the operating point. Fix: the benches
   split such a load, and the converter's deck starts the top plates at vcm with ``.ic``, because they have no DC
   path until the logic first closes the samplers.

Comparator and trim
-------------------

Unequal trim loads at code 32
   The first trim put NMOS switches in series with its capacitors. Their diffusion made ip and in unequal at code
   32, enough to turn one sign of the 1 mV delay test the wrong way. Fix: MOS capacitors switched through their
   source and drain, with no series switch.

Channel charge through unequal drivers
   With source and drain switching, the ip side was driven by the testbench buffers and the in side by the trim's
   own inverters. The channel charge gave 7 mV of ip - in imbalance early in the window. Fix: per-bit drivers inside
   the trim, scaled with the unit count and equal on both sides.

Late start of integration
   The switched reference took 0.3 to 0.4 ns to bring the tail gate to its bias, which delayed integration. Fix: a
   kick capacitor from ampb to the tail gate.

Pair out of saturation at release
   A 1.6 ns window gave a 2.2 ns decision at tt, and ip and in reached 0.85 V at release, out of the pair's
   saturation. Fix: a tail of twice the reference, a wider pair and a smaller delay capacitor. The common mode at
   release is now 0.50 to 0.55 V at every corner.

Search residual not centred
   The cal-only unit on in was drawn half as wide as a trim unit, which moved the threshold by only a quarter of
   a step (0.22 mV against a 0.88 mV step at tt). Fix: the cal unit has the width of one trim unit, which measures
   0.47 mV, close to half a step.

Offset measured on the first decision
   The first decision after the operating point sits about 0.3 mV from the decisions that follow, because the tail
   bias and the hold stage have not reached their periodic state. The offset bisection had used that first
   decision, which made the search look wrong by the same amount. Fix: each bisection point takes the third
   decision, and each search step drops its first comparison, as the logic does.

Noise figure squared twice
   ngspice's ``onoise_total`` is already rms, and taking its square root again gave 823 mV. Fixed in the deck.

Uneven binary carries
   The kit's mismatch model gives every device one width and length error of fixed size (4 nm and 2 nm), whatever
   its finger count, so the 32-finger bit-5 device of 0.3 um x 0.15 um fingers carries one error of about 2.6% of
   its whole capacitance. A capacitance Monte Carlo of the binary trim (40 instances at tt) gave the 31 to 32
   carry a sigma of 59% of a step, with some negative steps. Attempt: trim5 to trim2 select fifteen segments of
   four units through a row and column decoder, so that no carry switches more than seven units a side (sigma
   near 6% of a step). On the schematic, with 20 samples, it left the pair out of saturation at release with the
   old delay line, and the residual ratio missed 0.6 in one ss_cold and three ff_hot samples. It was not drawn,
   and the binary trim stays in the design.

Trim step diluted on the extracted core
   The drawn core carries 24 fF of wiring on ip and on in, so the binary trim of 0.3 um x 0.15 um fingers that
   gives a 1.2 mV step on the schematic gave 0.57 mV on the extracted core at tt (20 samples, steps at the found
   code 0.38 to 0.69 mV), 0.75 mV at ff_hot (8 samples, 0.62 to 0.97 mV) and about 0.36 mV at ss_cold. The
   step follows the pre-amplifier's I/gm and how far the trim's gate capacitors stay in inversion while ip and
   in rise (a unit is inverted while its gate is below vdd less the PMOS threshold), so it falls at ss_cold,
   where ip and in end the window within about 0.06 V of that edge. Each attempt below is a design point on the
   extracted core, measured by the logic-driven offset bench with a few mismatch samples a corner
   (``signoff sim signoff/lonca.toml comparator_offset --corner C --samples N``), with the decision time from
   comparator_delay:

   - 0.3 um x 0.25 um fingers, tail 10 um (2.5 times the reference): 1.45 mV at tt (8 samples).
   - 0.3 um x 0.25 um fingers, tail 12 um: 1.49 mV at tt, 0.96 mV at ss_cold, 2.0 mV at ff_hot (4 samples
     each, steps within 5% of each other); too large at ff_hot.
   - 0.3 um x 0.18 um fingers, tail 10 um: 0.90, 0.56 and 1.23 mV; ip ends the window at 0.58 V at ss_cold,
     where its step at the found code fell to 0.40 mV in one of three samples.
   - 0.3 um x 0.18 um fingers, tail 8 um: 0.87, 0.57 and 1.13 mV, but steps of 0.62 to 1.10 mV at tt and a
     decision time of 2.11 ns at ss_cold.
   - 0.3 um x 0.18 um fingers, tail 9 um (four 2.25 um fingers), kept: 0.85 to 0.91 mV at tt, 0.54 to 0.58 mV
     at ss_cold and 1.16 to 1.26 mV at ff_hot (4 samples each), residual ratio at most 0.51, decision time
     2.06 ns at ss_cold. The delay line's capacitor keeps the trim's finger (ten of 0.3 um x 0.18 um), and the
     CI run's figures are in doc/trim.rst.

   These design points had the memory fix of the next entry with its first, 0.15 um / 0.13 um, reset devices. What
   is left: in the CI run of the kept design the step at ff_hot left the 0.5 to 1.5 mV window in 3 of 20 samples
   and the residual exceeded 0.6 of the step in 7 of 20 samples at ss_cold (``doc/trim.rst``). The mean step grows
   2.1 times from ss_cold to ff_hot, because of the temperature and the inversion edge above, so a wider margin
   needs a trim element whose capacitance does not depend on the bias.

Threshold that follows the decisions before it
   On the extracted core at tt with no mismatch and trim code 32, a 1 mV differential held for six cycles gave
   a decision of the same sign in every cycle whatever the input did before. At -1.5 mV and -2 mV the six
   decisions were all outp after six cycles at +2.5 mV and all outn after six cycles at -2.5 mV, so the
   threshold moved by more than 0.5 mV with the last decision. Until it was mended, the logic-driven offset bench
   measured one code at thresholds up to 3 mV apart in different frames, and its residual left the 4 mV bracket
   in every run. The node voltages of two runs with opposite histories, compared sample by sample, showed two
   causes:

   - The hold stage was cleared from the falling edge to the latch's release, inside the amplification window.
     The output that had been high fell then and kicked ln (or lp) through the hold stage's gate capacitance,
     and the 0.5 um precharge devices left 8.6 mV between lp and ln when the latch was released. Fix: the clear
     now runs in reset, from the delay line's reset after the rising edge to the falling edge (MPC1a and MNC1a
     take ampb in place of g), and the clear's onset is slowed (MNC1a and MNC1b 0.5 um / 0.8 um, MNC3
     0.5 um / 0.5 um) so that a decision stays on the outputs at least 1.4 ns after the rising edge at ff_hot,
     while the release at the falling edge, which takes other devices, stays fast.
   - sp and sn, between the latch's NMOS and its input devices, were not reset and kept 20 to 40 mV of the last
     decision. A PMOS reset of each to vdd on lat removed it but cost 0.16 ns at ss_cold (2.12 ns), and a PMOS
     between sp and sn on lat was too weak at ss_cold, where it left comparisons within 0.1 mV undecided and
     steps of 0.07 mV. An NMOS of 0.15 um / 0.13 um from each of sp and sn to ground while ampb is high gave
     2.06 ns (0.3 um wide: 2.12 ns), but it conducts against the precharged latch through the whole reset, and
     the converter's analog power at tt rose from 0.129 mW to 0.212 mW (adc_dc, run outside CI, with the
     resized trim and tail of the next failure as well). Fix: the same NMOS at 0.3 um / 1.0 um (MNSP, MNSN;
     0.15 um / 0.4 um and 0.15 um / 0.6 um broke the kit's M1.b spacing in the layout) draws about a quarter of
     that current, holds sp and sn at one level set against the latch's NMOS in every reset, and gives 2.07 ns
     at ss_cold. MNSP and MNSN were later replaced by a transmission gate between sp and sn, because they
     conducted through the whole reset (Static current in reset, below).

   After both, at tt and ss_cold, runs of six decisions at +2.5 mV or -2.5 mV followed by 0 and +-0.1 mV give
   the same decisions after either history, so what is left of the memory is under 0.1 mV. These memory decks
   ran outside CI with ``signoff sim`` on the extracted core, and they are not committed.

Late votes at the end of the search at ss_cold
   In the CI run of commit d717c61 the residual exceeded 0.6 of the step in 7 of 20 samples at ss_cold, and never at
   tt or ff_hot. The offsets of ss_cold samples 1 to 4 at their found codes and the next ones, with cal high and
   with cal low, showed that the half step was right (0.28 mV against a 0.56 mV step in sample 2), but that the
   search had dropped a code whose threshold with cal high was still on the keep side by 0.10 to 0.23 mV. In sample
   2 the comparisons at code 38 (0.23 mV from the threshold) reached half the supply 3.06 ns after the falling edge,
   64 ps before the rising edge. The logic, which samples them through its own input buffers, dropped the code
   although every vote had gone to keep by 0.6 ns after the edge, so it read them as undecided, and an undecided
   vote counts as drop. The search then lands one code low whenever the last kept threshold lies within that late
   band, about 0.25 mV or 0.45 of a step at ss_cold, which moves the residual up to 0.95 of a step. No rule for the
   undecided votes can mend this, because a vote that does not resolve carries no sign: keeping on a tie only moves
   the misses to the other side of the step. Attempts, each on the extracted core with ss_cold samples 1 to 4:

   - A shorter window through a smaller delay-line capacitor (7 and 8 fingers in place of 10): the window at
     ss_cold fell only from 1.23 ns to 1.16 and 1.19 ns and the decision time from 2.07 ns to 2.04 and
     2.05 ns, because the capacitor is a small part of the line's load. Not taken.
   - Undecided votes counted as keep in the logic: the four samples ended on their best codes, but by the
     argument above a sample whose last threshold lies just on the drop side would now land one code high.
     Not taken.
   - Cross-coupled latch devices (MPA, MPB, MNA, MNB) of 2 um in place of 1 um: the regeneration time constant at
     ss_cold, estimated from the nominal core's decisions at inputs of 1, 0.25 and 0.06 mV (2.02, 2.29 and 2.48 ns
     before, 1.93, 2.11 and 2.23 ns after), fell from about 0.27 ns to 0.18 ns, the decision time at ss_cold from
     2.07 ns to 1.96 ns, and the four samples ended on the codes with the smallest residual, with the search
     resolving a threshold 0.023 mV from zero. Kept. 3 um gave 1.95 ns and also ended on the best codes, for more
     latch current and area, and was not taken.

   The latch's layout rows grew with it, and the core's area rose from 8370 um2 to 8445 um2. These runs were made
   outside CI with ``signoff sim`` on the extracted core, with decks built from the offset bench's own functions,
   at ngspice's default tolerance, before the bench moved to reltol=3e-4.

Undecided comparisons on the threshold
   The offset bench stopped at any comparison with neither output high. In a bisection the input comes within
   microvolts of the threshold, and at ss_cold such a comparison is still resolving at the rising edge (62 uV
   left outp at 0.65 V 0.15 ns after the edge). Fix: after cal_done the bench, not the logic, drives the trim,
   so it reads each decision 0.6 ns after the edge, by the rule its own bisection uses (outp above half the
   supply), and it takes a comparison with neither output above half the supply as below, as the bisection and
   the logic do, only where it lies within 0.2 mV of the threshold found, or within two steps of a coarser
   bisection; anywhere else it still fails. At ss_cold comparisons 40 uV from the threshold were still
   unresolved 0.6 ns after the edge, so two steps of the residual's bisection (about 16 uV) were too narrow a
   band, and at code 0 one comparison less than two of its 0.6 mV steps from the threshold was undecided.

Static current in reset
   Held in reset with comp_en low, the extracted core drew 62.8 uA at tt (core_idle, commit 04c2a39). MNSP and
   MNSN pulled sp and sn to ground while the precharge PMOS held lp and ln at vdd, and the latch NMOS, whose gates
   sit on lp and ln, conducted between them. The comparator is in reset for about 69% of a frame, so this was
   about 53 uW of the converter's 183 uW of supply power at tt. Attempts, each on the extracted core:

   - An NMOS alone between sp and sn on ampb (1 um / 0.13 um) took the current away but brought the memory back.
     sp and sn float up to about 0.8 V at tt, where that NMOS has 0.4 V of gate drive against a threshold raised
     by its body effect, and 33 mV of the last decision was left between them at the falling edge. The threshold
     bisected after five decisions at +2.5 mV lay 1.13 mV from the one after five decisions at -2.5 mV.
   - A transmission gate between sp and sn, MNEQ on ampb and MPEQ on the phase generator's amp (1 um / 0.13 um
     each, commit 28c4a23). The NMOS shorts sp and sn while both rise from ground and the PMOS once they float
     near vdd less a threshold, which left under 0.01 mV between them at the falling edge at tt. The amp line to
     MPEQ ran past ip and in (0.96 fF to each) and the tail gate (1.50 fF against 0.75 fF), which lengthened the
     window at ss_cold from 1.23 ns to 1.27 ns and the decision time from 1.96 ns to 1.98 ns. The mean trim step
     at ss_cold was 0.526 to 0.546 mV in four samples, against 0.546 to 0.566 mV with the ground switches.
   - The same transmission gate with MPEQ driven by an inverter on ampb beside it (MNINV, MPINV), kept. No amp
     line passes ip and in, and the window at ss_cold is 1.23 ns again.

   .. list-table::
      :header-rows: 1

      * - Figure
        - ground switches
        - amp line
        - local inverter
      * - held core's supply current, tt (uA)
        - 62.8
        - 0.0042
        - 0.0043
      * - thresholds after +2.5 mV and -2.5 mV, apart, tt and ss_cold (mV)
        - 0.031 and not run
        - 0.070 and 0.008
        - 0.063 and 0.031
      * - decision time, ss_cold (ns)
        - 1.96
        - 1.98
        - 1.94
      * - mean trim step, ss_cold, four samples (mV)
        - 0.546 to 0.566
        - 0.526 to 0.546
        - 0.536 to 0.546

   The memory figures come from a deck that bisects the threshold of the nominal core at trim code 32, after five
   decisions at +2.5 mV or -2.5 mV, in nine steps of 7.8 uV at reltol=1e-4. The 0.06 mV left at tt was not traced
   further. The four offset samples of each design are not the same draws, because the extracted netlist's device
   order changed. With the kept design (commit 6cf74f8) the held core draws 0.0043 uA at tt, 0.0002 uA at ss_cold
   and 0.20 uA at ff_hot against the core_idle_current row's 1 uA, and the decision time is 1.13 ns at tt, 1.94 ns
   at ss_cold and 0.79 ns at ff_hot. At ss_cold, comparator_offset with four samples gave trimmed offsets of 0.04
   to 0.18 mV, residual ratios up to 0.35 and steps at the found code of 0.52 to 0.58 mV. At tt, with four
   samples, it gave trimmed offsets of 0.12 to 0.24 mV, residual ratios up to 0.37 and steps at the found code of
   0.65 to 0.93 mV. adc_dc gives 0.138 mW of analog supply power at tt, against 0.183 mW with the ground switches,
   and a fit error of 0.37 LSB. With the amp line it gave 0.105 mW at ss_cold and 0.180 mW at ff_hot, against
   0.132 mW and 0.243 mW. These runs were made outside CI with ``signoff sim`` on the extracted core, and the
   memory and node-voltage decks are not committed.

Logic and co-simulation
-----------------------

Output vector over 31 bits
   ngspice's Verilator shim tests output bits with ``1 << i`` as an int, so bits 31 and up of one 39-bit output
   vector read wrong (cal_done rose at 347 ns instead of 272 ns). Fix: the wrapper has two output vectors, out[26:0]
   for the lines to the analog blocks and monitor[11:0] for data, valid and cal_done. The d_cosim node order follows
   Verilator's port order, which the build checks.

vlnggen reports success after a failed build
   vlnggen exits 0 when Verilator fails. Fix: the build empties its folder first and checks that the library was
   written.

Icarus built-ins
   ``$isunknown`` flagged a wide concatenation of known values, and ``$countones`` returned 13 for zero. Fix: the
   testbench uses an XOR reduction against ``1'bx`` and a counting loop.

Power-up reset without a falling edge in Icarus
   With rst_n declared low from time zero, Icarus raised no falling edge on it, so every output of
   ``lonca_sar`` stayed unknown until the first rising clock edge (3.125 ns). Fix: the logic bench and the reset
   test start rst_n unknown and pull it low at 1 ns, which resets every flop before any clock edge.

Benches
-------

Last comparison of a conversion frame read after comp_en fell
   The first logic-driven offset bench read each decision 1 ns after the rising edge. After the last comparison
   of a frame comp_en falls and clears the hold stage, so that comparison read as undecided. Fix: decisions are
   read 0.15 ns after the edge, before any logic output moves.

Echoed lines broken by ngspice's messages
   ngspice writes its breakpoint messages to stderr, and with both streams in one pipe a message landed inside an
   echoed decision, which the parser then missed. Fix: the offset bench reads stdout and stderr apart.

Offsets that follow the time step
   With a 100 ps step limit the residual moved by 0.1 mV from its value at 20 ps and 40 ps, and at 80 ps a
   comparison was left undecided. Fix: the offset bench and the transfer script limit the step to 60 ps. XSPICE
   devices make ngspice cut trtol to 1, which doubled the run time and moved nothing, so the decks set xtrtol
   to 7.

Mismatch drawn in another order
   The transfer script's deck instantiated its buffers before the core, so the same seed drew another core than
   the offset bench. Fix: both decks instantiate the core first, and the same seed gives the same offsets.

Noise deck ended before the release at ss_cold
   The transient of ``comparator_noise`` stopped at 16.8 ns, before the third latch release at ss_cold, so the
   window was not found. Fix: the transient runs to 18.7 ns.

DAC step read twice as large
   The first ``cdac_pair`` computed alpha wrong by a factor of 2. It was corrected before any figure was
   recorded.

Stress deck saw the worst turn-on on one side only
   The first ``sampler_stress`` tracked twice, so only topn started a tracking phase at 0 V with its input at
   0.8 V, and the main switch of the p side never saw that case. Fix: a third tracking phase, after which both
   main switches report the same gate-to-drain peak.

Offset deck stopped on its time step
   At ff_hot, mismatch sample 12, ngspice stopped 173 ns into the calibration with a time step too small, so the
   bench had no calibration to read and failed. The same deck with reltol=1e-4 runs through. Fix: the bench
   reruns a deck that stopped on its time step once with reltol=1e-4 and prints ``tightened_reruns``; the
   default stays, because the tighter deck takes about 2.4 times as long. Seen with that rerun, and not
   settled: with reltol=1e-4 the thresholds of ff_hot samples 1, 3, 4 and 10 at their found codes moved by 0.2
   to 0.5 mV against the default tolerance (trimmed offsets of 0.51, 0.23, 0.51 and 0.30 mV became 0.008 mV),
   while the steps between codes moved by under 0.08 mV, and samples 5 and 9 left a comparison with both
   outputs high (a hanging latch), which the bench now reads as its bisection does. So the offset figures carry
   a numerical uncertainty of up to about 0.5 mV that a study of the tolerances has not yet bounded. It is
   bounded in the next entry.

Thresholds that follow the decisions before them at ff_hot
   At ff_hot the offsets of a sample did not repeat: one code's threshold differed by 0.11 mV between two frames of
   one run (sample 3), and the CI run's steps at the found code of 0.30, 1.55 and 1.63 mV lay far from the others. A
   bisection at the found code in which every point followed two comparisons at +2.5 mV, and another after -2.5 mV,
   gave thresholds 0.34, 0.75 and 0.40 mV apart in ff_hot samples 1 to 3 with the default reltol of 1e-3, and 0.05,
   0.14 and 0.05 mV apart with reltol=1e-4. A nominal core run node by node after the two histories showed no
   difference above 0.02 mV at the start of amplification, so the memory was the integration's, not the circuit's.
   With the default tolerance the search itself went astray: in one sample on the 2 um latch it ended 2.0 mV from
   the threshold, against 0.05 mV with reltol=3e-4 (0.008 mV with 1e-4 and a 150 ps step limit). Fix: the offset
   bench runs at reltol=3e-4, which leaves the histories under 0.1 mV apart (0.08 mV in samples 1 and 2) and the
   trimmed offsets within 0.07 mV of those at 1e-4, and takes 1.4 times as long. To pay for it the bench leaves out
   the logic wrapper's 19 output buffers on pins it leaves open (sample and the DAC's controls), which gave the same
   figures and saved a sixth of the run (174 s to 144 s a sample at ff_hot). A 150 ps step limit saved another 8%
   but moved the step at the found code by 0.08 mV, so the 60 ps limit stays. These runs were made outside CI with
   ``signoff sim`` on the extracted core, from the ``comparator_offset`` bench's own functions.

Safe operating limits
---------------------

The sampler's devices were measured by ``sampler_stress`` against the kit's 1.6 V limits for sg13_lv, on the
schematic, with each input at 0 V and 0.8 V in both polarities. They were mended by the attempts recorded below.

Guard junction on the boosted gate
   The drain of the guard device (XM23, XM39), which sits on the bootstrapped gate with its bulk on ground, sees
   the input plus vdd for the whole tracking phase when the input is high: 1.81 V at ss_cold, 1.91 V at tt and
   2.01 V at ff_hot against 1.6 V. Every NMOS diffusion on the boosted net has this junction. Proposed fix: no
   substrate junction on the boosted net, for instance a discharge path whose first device is a PMOS in the boost
   well, or a boost that keeps the input plus boost under 1.6 V at the top of the range.

Main switch turning on against the previous sample
   At the start of tracking the top plate still holds the previous sample (0 V) while the gate is already
   bootstrapped to 0.8 V plus vdd, so the main switches (XM9, XM25) see 1.79 V gate to drain for 0.44 ns at ff_hot
   and 1.70 V at tt (1.61 V at ss_cold). Proposed fix: close the PMOS and an unboosted gate first, and connect the
   boost only after the plate has settled near the input (about 1 ns), so that the gate to drain stays near vdd.

Bootstrap capacitor's bottom plate below ground
   Between the release of XM16 and the turn-on of XM19 the bottom plate of the bootstrap capacitor floats, and
   charging the gate pulls it, and the link node with it, to about -0.4 V. The link devices (XM20, XM22, XM36,
   XM38) then see up to 1.70 V (gate to source, drain to source and source to bulk) for about 0.1 ns at ff_hot,
   and 1.61 V at tt, and their junctions on the bottom plate come close to forward bias. Proposed fix: keep the
   bottom plate grounded until XM19 conducts (release XM16 from the boosted gate rather than from hold), or tie it
   to the input through a switch driven by track.

Isolated guard and a holding capacitor (first attempt)
   The guard (XM23, XM39) was put in an isolated p-well (the kit's isolbox) with its bulk on its own source, so its
   drain junction sees the gate less the guard node instead of the gate to ground. A 10 um square cap_cmim (about
   150 fF) from each bottom plate to ground held the plate near ground while the boost capacitor charged the gate.
   In a copy of ``sampler_stress`` with 1.9 pF on each plate in place of the arrays and the core, the junction and
   link figures fell below 1.41 V at tt, but gate to drain of the main switches still reached 1.57 V at tt, 1.67 V
   at ff_hot and 1.71 V at ss with 1.32 V and -20 C. The bottom plate reached the input in 0.3 ns, while the plate
   needed about 1.2 ns to come within 0.5 V of it.

Slower bottom-plate switch (second attempt)
   XM19 and XM35 went from 2 um / 0.13 um to 0.5 um / 0.35 um, so that the bottom plate, and with it the boost,
   follows the input more slowly than the top plate does, and the gate never leads the top plate by much more than
   vdd. In the same copy the main switches stayed under 1.51 V. The bottom plate still dipped to -0.19 V at ff_hot
   when the gate first took its charge (1.51 V across XM36 and XM38), and at ss with 1.32 V and -20 C the link node
   dipped to 0.14 V at the start of hold while the boost node stood at 1.7 V (1.60 V gate to drain on XM34).

Wider recharge and ground switches (third attempt)
   XM17 and XM33 went to 4 um, so that vdd rather than the capacitor gives the gate most of its first charge, and
   XM16 and XM32 to 3 um, so that the bottom plate and the boost fall with the gate at the start of hold. In the
   same copy the worst figure was 1.48 V at ff_hot and 1.53 V (XM38, drain to source) at ss with 1.32 V and -20 C,
   short of the 1.55 V aim.

Smaller guard and discharge pair (fourth attempt, kept)
   The guard and discharge devices went from 6 um to 3 um and the isolated well to 4 um square, which takes junction
   capacitance off the gate and the guard node. The gate then charges without pulling the bottom plate or the link
   node far below ground. ``sampler_stress`` on the schematic, with the arrays and the core, now gives the figures
   below (V), and the three failures above are mended.

   ============  =====  =====  =====  =====  =====  =====
   corner        vgs    vgd    vds    vgb    vdb    vsb
   ============  =====  =====  =====  =====  =====  =====
   tt            1.310  1.310  1.378  1.383  1.378  1.308
   ss_cold       1.211  1.211  1.402  1.386  1.402  1.209
   ff_hot        1.422  1.421  1.423  1.379  1.365  1.423
   ss_cold_high  1.452  1.452  1.488  1.386  1.488  1.449
   ============  =====  =====  =====  =====  =====  =====

   The on-resistance is 498 ohm at tt, 712 ohm at ss_cold and 442 ohm at ff_hot, the hold droop 0.006 mV, 0.007 mV
   and 0.340 mV, and the ``cdac_pair`` steps are unchanged at -0.390 V and +0.390 V. ``adc_dc`` fits within
   0.43 LSB at ss_cold and 0.50 LSB at ff_hot.

Boost under 1.6 V or a PMOS-first discharge (not taken)
   A PMOS in the boost well can discharge the gate only to about one threshold above its own gate, 0.4 V or more,
   which leaves the main NMOS near threshold while holding. A discharge to ground needs an n+ diffusion on the gate,
   so its junction has to sit in an isolated p-well. A gate held under 1.55 V at the top of the range would leave a
   1.8 um NMOS at 2.7 kohm and a 1 um PMOS at 5.2 kohm for a 0.8 V input at ss_cold (single devices, dc), so both
   switches would have to grow about 2.5 times while the hold droop at ff_hot already stands at 0.34 mV of 0.4 mV.

Layout rules
------------

The kit's LU.b passes a long N+ area
   The kit's deck flags an N+ area in a p-well only when no part of it touches the 20 um zone around a p+ tap
   (``not_interacting``), and its taps need no contact. A 50 um N+ strip tied at one end passes it, while the
   rule holds every part. Fix: the ``lu_b`` bench measures every part of every N+ area against the nearest
   contacted tie, and its tests include that strip.

Core layout
-----------

A stale core.mag drawn over
   After a rebuild, LVS found the trim ports shorted to the substrate, and the GDS held Metal3 that the script
   never drew. Magic's ``load core`` had read the ``core.mag`` of an earlier run from the working folder, and the
   script drew over it. Fix: ``make layout`` empties ``build/layout`` before Magic starts.

rppd without EXTBlock
   LVS found no rppd in the layout, because Magic writes no EXTBlock (111/0) for it. Fix: a
   ``MASKHINTS_EXTBLOCK`` property over the resistor pieces. Its coordinates are read in the current units
   (microns), not in internal units.

Metal1 area at source and drain vias
   The kit's deck found 261 M1.d errors (Metal1 area under 0.09 um²) at the vias on narrow diffusions, where the
   generator's contact metal is small. Fix: every source and drain via has a 0.26 um x 0.38 um Metal1 pad.

Notches between via pads on a track
   Magic reported M3.b where two via pads on one track left a 0.03 um notch. Fix: the pads of Metal2 to Metal4
   are as wide as the wire across it and reach 0.15 um along it. The lone pads of the via stacks at the
   capacitor (M3.d, M4.d) are 0.4 um square.

Phase lines beside the in side
   With the phase generator to the right of the core, ampb and amp ran along the in side of the trim, and the
   extracted in had 1.96 fF to ampb against 0.19 fF on ip. The comparator decided the wrong way at +1 mV at tt.
   Fix: the phase generator sits above the comparator.

Unequal ip and in from the track order
   First-fit tracks put ip next to vdd and cs tracks where in had none, and the tie stubs and the gate stubs of
   even-finger devices sat on one side only. The extracted ip had 34.0 fF against 29.0 fF on in. Fix: mirrored
   nets are packed as pairs, with spines at mirrored positions and inside the spans of their tracks, ties at
   both ends of each segment, and gate stubs at both centre fingers of an even-finger device. That left 1.3 fF,
   mostly to cs, because the outer one of the two tracks had longer stubs beside the pair's source stubs, and
   the core still decided the wrong way at +1 mV at tt (with every capacitance on ip and in taken out of the
   extracted netlist, it decided right). With a 1.9 ns window the common mode at release was 0.68 V, so a 4%
   difference in integrating capacitance was worth about 3 mV at the input. Fix: ip and in get a clear track on
   each side and the stubs of both run to the outer track. ip and in now have 31.9 fF and 32.3 fF, and the
   extracted core decides right at 1 mV at tt.

Long delay window on the extracted core
   The extracted window was 1.94 ns at tt against 0.65 ns on the schematic. The delay node vd carried 7.9 fF of
   wiring against a 0.6 um XMCDL, and taking the wiring off vd alone shortened the window to 0.90 ns. Fix, in
   part: vd takes the tracks next to its row (5.6 fF). The window is now 1.80 ns and the decision 2.33 ns at tt.
   Open: at ss_cold the extracted core fails its operating point in comparator_delay ("timestep too small"), and
   an earlier revision with a longer window released no latch within the bench. The tail gate tg carries 18.6 fF.

Trim capacitors far from the pair
   With the trim capacitors in side columns beside the comparator and their drivers below them, ip and in ran
   over four rows and across half the core, and carried 31.9 fF and 32.3 fF of wiring. Fix: the trim capacitors
   are drawn in two rows right below the pair's drains, with the gates of each row joined on Metal1 along the
   generators' gate straps and taken up once next to the axis, and the drivers are drawn below the latch.
   About 9 fF of the remaining 24.2 fF lie within the trim's own device cells.

Pair's source stubs beside its drain stubs
   With the source vias at the top of the 2 um fingers and cs on the track farthest from the pair, every ip and
   in stub ran beside two cs stubs over the whole finger, and ip had 6.6 fF to cs. Fix: cs takes the track next
   to the pair, and the source and drain vias of devices wider than 1 um sit at the foot of the diffusion.

Unequal neighbours of the two tracks below the pair
   After the trim moved under the pair, ip had 4.6 fF to cs and 7.1 fF to vdd where in had 5.1 fF and 6.8 fF,
   because one of the two tracks lay next to the pair and the other next to the trim row's vdd track. The
   extracted core decided wrongly at -1 mV at tt. Fix: the two tracks lie between two cs shields.

Phase lines beside the spines of ip and in
   The spines of ampb and lat ran next to the spines of ip and in, on one side each, and gave ip 1.65 fF to ampb
   and in 2.0 fF to lat. Fix: a net that passes the pair's row gets a second spine at the mirrored place, and the
   spines of ip and in keep a clear place on each side. The second spines at first lay next to each other and
   gave ampb 14 fF to clrb, so they too keep a clear place on each side.

Pair and trim rows off the axis
   A segment had 0.6 um of margin at its start and 0.34 um at its end, so the pair's row sat 0.13 um right of
   the axis and the trim's gate taps were not mirror images (ip's tap 1.45 um left of the axis, in's 2.3 um
   right). Fix: every segment has the same margin at both ends.

Latch decides wrongly at ff_hot
   The extracted core decided wrongly at -1 mV at ff_hot with lp and ln at 9.40 fF and 9.20 fF and sp and sn at
   5.78 fF and 5.65 fF. Adding 0.13 fF to sn alone, or 0.2 fF to ln alone, made it decide right, so the latch
   tips on a 2% difference when ip and in are released at 0.64 V. The causes were short tracks lengthened to the
   right only, which moved mirrored tracks apart, and two-track pairs whose order followed the channel's parity,
   which is the same in every channel below a row. Fix: short tracks are lengthened equally at both ends, the
   two tracks of a mirrored pair lie between shield tracks of cs, vss or vdd, and their order alternates from
   one use to the next. lp and ln now differ by 1.1%, and the core decides right at every corner.

Window and latch slow on the extracted core
   With the compact floorplan the window was still 1.94 ns at tt with ip and in at 0.83 V at release, and at
   ss_cold the latch was not released within the bench, because vd carried 5.8 fF of wiring against the few
   femtofarads of XMCDL and the inverter's gates, a far larger share than on ip and in. With the window shortened, ss_cold decided in
   2.6 ns, of which 1.56 ns were the window, 0.65 ns the latch and 0.39 ns the hold stage's 0.5 um pull-up on
   outp. Fix: XMCDL has 12 fingers and XMPDL 3 um, so the window tracks the integration again, R1 is 9 um for
   more tail current, the latch inputs are 4 um and the pull-ups on outp and outn 1.5 um. ss_cold now decides
   in 1.89 ns.

Operating point at ss_cold in the core's configuration
   comparator_delay at ss_cold stopped with "timestep too small" in the operating point in the core's own
   configuration, and ran in the converter's. At time zero the clock is low, so the operating point is the end of
   an endless amplify phase with ip and in both at the pair's source and the latch released with equal inputs,
   a latch with three operating points. The core's configuration simulates the kit's buffers from their layout,
   whose nine wiring capacitors change the matrix, and gmin and source stepping failed. The same deck converged
   with the buffers' capacitors left out or with the clock high at time zero. The design was not changed for
   this. With the present layout the operating point converges in both configurations, and it stays fragile.

Corner crossings
----------------

Array bench stops at ss with 1.32 V and -20 C
   ``cdac_pair`` stopped with "timestep too small" at 60.1 ns, the falling edge of hi8, at ss_cold_high, so its
   five rows had no value there. The same deck with gmin at 1e-15, outside the project, met every row, so the
   fault is the bench's convergence. Fix: the deck sets gmin to 1e-15.

Sampler stress is worst slow and cold at 1.32 V
   At ss_cold_high the sampler reached 2.035 V drain to bulk (XM23, XM39), 1.827 V gate to drain (XM9, XM25) and
   1.79 V on the link devices, above the figures at ff_hot. The causes are the three stress failures above.

Model
-----

Icarus crashes on a queue in an automatic task
   vvp stopped with a segmentation fault before time zero when the testbench gathered the dc inputs in a queue
   declared inside an automatic task. Fix: the queue is a variable of the testbench module.

Icarus string case
   A ``case`` on a string chose the right branch and then stopped vvp with an operand width error, and strings
   have no ``getc`` or ``compare``. Fix: the parameter names are matched with ``==`` and indexed with ``[i]``.

Mismatch term counted the gain share
   The first DAC mismatch term took the whole code-dependent error of each bit, and gave 0.49 mV against 0.35 mV
   in the model's SNDR at unit_sigma 2% (rms over 24 seeds, 1024 words). Bit 9 of a sine's code follows its
   sign, so most of bit 8's error only scales the fundamental. Fix: each bit's term is weighted by the power of
   that code bit less its mean and fundamental, which gives 0.33 mV.

Block-run holds too short for the bootstrap
   The first sine block run held for one clock between samples, and the held values showed HD2 and HD3 near
   -28 dBc at tt, because the bootstrap capacitor recharges while the sampler holds. Fix: every sample in the
   block runs follows a hold of at least ten clocks, as in a conversion, and the sine's frames are 19 clocks
   long so that ten holds spread over its phase (HD3 -67 dBc at tt).

First block-run sample from an empty bootstrap
   The first sample of each block run came straight from the operating point, with the bootstrap capacitor not
   yet charged, and the sample line's first level was written low where the line starts high, so the line
   ramped for 38 ns. That sample alone lost 4 mV at -0.72 V and set the sine fit's HD2 to -51 dBc. Fix: the
   sample line starts low, so every run begins with a hold of ten clocks, and the line's first level is given.

CI budget
---------

CI must fit 200 CPU-minutes and 30 minutes of wall time on eight cores once the model and agreement benches are
added. In the CI run of commit 7c87ea8 the 60 runs of ``comparator_offset`` took 146 s each of its 211
CPU-minutes, adc_dc 11 minutes a corner and sampler_stress 3.5 minutes a run. The tries below were run outside
CI with ``signoff sim``, two simulations at a time, on the extracted core. A time is the wall time of one
single-threaded ngspice run, which is its CPU time.

One instance a finger
   Magic's extraction holds 380 instances of the kit's MOS subcircuits, one a finger, 278 of them the trim's
   fingers and drivers, and the simulation time follows the number of instances. On that netlist the offset
   bench took 122 to 140 s a sample at tt (3 samples, commit 04c2a39). Fix: the converter's configuration
   simulates the extraction with the parallel transistor fingers as copies of one instance (m) and the gate
   capacitors finger by finger, 255 instances (``doc/layout.rst``). With no mismatch at tt the merged core gives
   the figures of Magic's netlist: a decision in 1.119 ns, a trimmed offset of 0.242 mV at code 32, a local
   step of 0.872 mV against 0.869 mV and a mean step of 0.873 mV. comparator_delay takes 47 s against 63 s, and
   the transfer deck of ``scripts/trim_transfer.py`` at five codes 35 to 48 s against 49 to 68 s. adc_dc takes
   7.6, 7.8 and 7.3 minutes at tt, ss_cold and ff_hot, against 10.7 to 11.3 minutes in CI, with the same fit
   errors (0.37, 0.48 and 0.17 LSB), and sampler_stress 2.8 to 3.0 minutes a run at tt against 3.7 to 3.9
   minutes, with its six peaks unchanged to 0.1 mV at both supplies (commit 4079ade).

Fingers merged into ng
   The first merge made every device one instance with the summed width and ng fingers (131 instances), which
   ran the offset bench in 52 to 73 s a sample. The kit's lv model divides its fringe capacitance by ng, so
   the nominal core decided in 1.077 ns against 1.119 ns at tt, its common mode at release rose from 0.645 V to
   0.704 V, and the trim step rose from 0.869 mV to 0.947 mV (ff_hot steps of 1.26 to 1.40 mV in 3 samples).
   The merged trim capacitors also carried one draw of l and w for a whole bank. With the transfer deck at
   codes 30 to 34 over 8 samples at tt, the step from 31 to 32 had a standard deviation of 0.57 mV (ng) and
   0.52 mV (m), against 0.18 mV with one instance a finger, and one transfer was not monotonic. Not taken.
   With the capacitors kept finger by finger it was 0.12 mV (ng) and 0.10 mV (m), and copies keep the nominal
   figures, so that form was kept.

Bisections wider than the run needs
   The offset bench bisected codes 32, 0 and 63 in brackets of 60 and 80 mV about zero and its neighbour in 2.5 mV
   either side of the found code, 46 comparisons after cal_done. Fix: each bracket is set from what the run has
   measured (``doc/trim.rst``), 35 comparisons, with the found code's and the neighbour's resolution kept, code
   32's resolution finer, and codes 0 and 63 to 1.9 mV. On the ng-merged core, 3 samples at each corner, the
   time fell from 59 to 73 s to 52 to 58 s a sample, the found codes and trimmed offsets were the same (one
   ff_hot residual 0.016 mV apart, one bisection step), and the local steps differed by up to 0.037 mV at
   ff_hot, 0.022 mV at tt and 0.017 mV at ss_cold, which is the memory of earlier decisions at reltol=3e-4 (see
   thresholds that follow the decisions before them at ff_hot).

Kit multiplexers at the trim pins
   The bench took the trim and comp_en from the logic or from its own sources through seven kit mux2_2 cells, 84
   transistors that were evaluated at every time step. Fix: the bench selects them in the logic's digital
   domain, ahead of the wrapper's own output buffers, as the converter drives the pins. With the merged core
   and the new brackets, a run with no mismatch at tt took 100 s with the multiplexers.

   With both fixes the bench takes 58 to 66 s a sample at tt, 56 to 60 s at ss_cold and 65 to 74 s at ff_hot
   (3 samples each, commit 4079ade, merged core), 64 s on average, against 88 to 99 s, 88 to 94 s and 100 to
   107 s for the bench of commit 04c2a39 on the same core and samples. Twelve samples at ff_hot took 63 to 82 s,
   72 s on average. No deck was rerun at reltol=1e-4. The found codes were the same in all nine samples, the
   trimmed offsets the same but one (0.117 and 0.133 mV, one bisection step), the residual ratios within 0.018, and the local steps within 0.003 mV at tt, 0.017 mV at
   ss_cold and 0.056 mV at ff_hot, the last again the memory of earlier decisions. Codes 0 and 63 are now read
   to 1.9 mV: the nearer end lay 26.6, 17.2 and 35.9 mV from code 32, against 26.6 to 27.4, 16.8 to 17.7 and
   35.4 to 36.5 mV with the finer bisection.

XSPICE time-step tolerance in the converter's deck
   The CI run of commit 65014e7 took 33.9 minutes of wall time and 231 CPU-minutes on eight cores, against 28.6
   minutes and 195 CPU-minutes for the same benches in the run of commit 0f27e3c, so the budget held only on a
   quiet machine. adc_dc took 9.5 to 10.2 minutes a corner and the agreement bench, which runs the same deck,
   13.1 to 13.5 minutes. With XSPICE devices in a deck ngspice cuts its truncation-error tolerance to 1 unless
   xtrtol is set, as the offset bench already found. Fix: adc_dc's control block sets xtrtol=7. adc_dc at tt and
   ff_hot then took 4.2 and 4.4 minutes, two runs at a time, against 7.6 and 7.3 minutes on a quiet machine, with
   the same codes, fit error and trim code at tt, analog power 0.1377 mW against 0.1380 mW, and at ff_hot one code
   of eight one count higher (fit error 0.440 against 0.419 LSB). The model's sine run keeps nine holds in place
   of ten (the fit of three harmonics needs nine). The CI run of commit 0434a9e then took 27.4 minutes and 186
   CPU-minutes, with fit errors of 0.37, 0.48 and 0.44 LSB.

Flow
----

Figures are from the logic's stock flow with NUM_CORES=2 (routed netlist, OpenRCX parasitics, slow and fast
Liberty) and from its typical power step.

Comparator paths through the calibration score
   On the RTL before clock gating (flow at commit e84f4c5) comp_p reached trim[1] through the score's adder and
   missed setup by 0.70 ns at the slow corner, and hi[8] through the bit decoder by 0.54 ns. Fix: the clock-gated
   RTL takes each comparison in one flop (hi, D0 and a vote pair), and the comparator paths now meet setup. The
   ``comparator_capture_flops`` row holds the count at 12.

Output buffers on the analog lines
   The flow's buffer_ports put a buffer (0.14 ns at the slow corner) after every output flop, ahead of the macro's
   own kit buffer, and hi[0] arrived 0.91 ns after the rising edge against 0.5 ns (commit e84f4c5). Fix:
   BUFFER_PORTS_ARGS = -inputs. The lines still missed by 0.35 ns.

Dummy loads and balancing buffers in the clock tree
   The stock tree builder added a dummy load and four delay buffers on the free clock to match the gated trees.
   They drew 0.041 mW of the logic's 0.452 mW at tt and added 0.11 ns to the worst output path at the slow corner
   (flow of commit e8f9737). Fix: CTS_ARGS with -dont_use_dummy_load and -no_insertion_delay, which gave 0.340 mW
   and a setup slack of -0.889 ns against -1.000 ns (commit e533891). Hold still passes with 0.108 ns at the fast
   corner.

DAC lines later than their budget
   The lines to the analog blocks had to arrive 0.5 ns after the rising edge at clk. On the clock-gated RTL lo[5]
   arrived 1.39 ns after it at the slow corner (commit e533891). The clock reached the flop 0.86 ns after the edge,
   through the root and branch buffers, a clock gate and two levels of buffers that the tree builder put below
   each gate for its two flops (0.30 ns). The flop then took 0.30 ns and the lo decoder 0.23 ns. Fix, in three
   parts. The budget was taken from measured times in place of the plan's 0.8 ns: amplification starts 0.6 ns
   after the falling edge at ss_cold, the arrays need their 2.0 ns of settling, and the kit buffer and driver take
   0.45 ns, so hi, lo and sample may arrive 1.275 ns after the edge, and the comparator's controls (cal, comp_en,
   trim) within half a period. Rows of the project's own hold each of these times (comparator_amplify_start,
   line_to_plate, cdac_settling), and a test holds the SDC to them. The trees were then built only for the two
   gated clocks that drive more than eight flops, and the RTL keeps every other clock net at eight sinks or fewer
   (the line gates sit below two bit-cycle gates). At commit 8e6bf85 the worst setup slack is 0.052 ns at the slow
   corner, on comp_n to hi[0].

Logic power over its plan
   The routed logic drew 0.338 mW at tt with the frames' activity (commit 73607ac), against 0.1 mW planned, so
   the macro was about 0.48 mW with the transistors' 0.138 mW, over the 0.4 mW row. The clock tree, the
   thirteen clock gates and the four free-running flops took about half of it. Tries: smaller clock buffers at 70%
   utilization (0.324 mW), trees only where a net has more than eight sinks (0.287 to 0.275 mW), a stopped line
   flop's D pin held low outside its cycle (0.271 mW), and the line gates below two bit-cycle gates with no tree on
   clk (0.253 mW). Fix: the frame counter counts in Gray code, so that one bit changes a clock and its decoders and
   their buffers switch less. The logic then draws 0.208 mW and the macro 0.346 mW at tt (commit 8e6bf85). OpenSTA
   adds a flop's clock-pin entry without a ``when`` condition to its state-dependent entries, which about doubles
   a flop's figure (doc/logic.rst), and the figure is kept as OpenSTA gives it.

Clock gate driving a renamed net
   With the line gates' clock chosen by a wire inside the generate loop (``k > 3 ? upper_clk : lower_clk``),
   synthesis named lower_gate's output net after that wire in the first line, lines[0].line_source, which the RTL's
   VCD does not hold, and the power step stopped because a gate's output had no activity. Fix: each line gate is
   instantiated in an if-generate branch on upper_clk or lower_clk directly, so the net keeps the RTL's name.

Capacitor array layout
----------------------

Unit without a top-plate contact
   The kit's cap_cmim generator at 1.5 um x 1.5 um drew the MIM, its TopMetal1 and Metal5 but no Vmim: it keeps
   the contact area 0.2 um inside the MIM (cap_surround), which leaves 1.1 um, and Magic's GDS output places
   0.42 um cuts 0.36 um inside that area, which leaves room for none. The kit's deck found 610 units under MIM.h
   and every top plate was open. Fix: ``cap_surround 0.0`` in the generator's parameters, so the contact area is
   the MIM itself and holds one cut 0.36 um inside it (MIM.d).

Two device sizes in one cell
   The first drawn driver row failed Act.b, Act.c, Act.e, Gat.f and Cnt.b to Cnt.f on ten PMOS devices: the
   cell made for w 1.0 nf 1 (the bit 0 to 3 drivers) came out 3.5 um wide with a gate contact inside its active
   area, and it bore the name that the bit 7 driver's cell (w 2.0 nf 5) had been given before. Fix: the finger
   width is written with ``format %g`` before the generator is called, and the script stops if two sizes are
   given one cell name; no such pair has come up since.

Driver wiring against the metal rules
   The drain and source strips were drawn 0.2 um into the generator's contact strips, which on a 0.3 um finger
   reached past the strip's top to 0.15 um from the gate's Metal1 (M1.b); they now overlap by 0.1 um at most. Via
   pads alone on Metal2 or Metal3 (0.06 um2) and short drain straps missed the 0.144 um2 minimum area (M2.d,
   M3.d); the stacks now have 0.4 um square pads and the straps run 0.3 um past their last strip.

Commands that read no corner or no netlist
   signoff refused the top-plate row while its command read only the netlist: a figure that is the same at every
   corner needs no_corners. The row is kept at every corner and the script reads the corner's MIM density from
   the cornerCAP.lib section that the header names, so Cdac is 0.9 and 1.1 times the typical at ff_hot and
   ss_cold. The centroid's command must name the cell it measures and then read its netlist: it now checks that
   every group's labelled units in the GDS agree with its units on that net in the extracted netlist (the row
   cdac_centroid_labels).

Not done
   The 4 x 4 corner was not drawn apart before the whole array, since DRC of the whole array takes 10 s and its
   extraction and LVS a few seconds. The sheet's edge couples less to the outer columns' plates than the middle
   (about 0.27 fF against up to 0.46 fF a unit), which leaves bit 8 about 0.3 LSB light; no row holds the groups'
   extracted weights yet.

Sampler layout
--------------

Isolbox too small for the guard
   The schematic's 4 um isolbox leaves a 1.9 um p-well inside its 1.05 um ring, and the guard's fingers are
   1.5 um wide. Drawn at 6 um, the kit's deck flagged nmosi.b, which keeps the buried layer 1.24 um beyond the
   active area in the well. Fix: the isolbox is 6.0 um x 6.5 um in the layout script and the schematic.

isolbox in signoff's schematic reader
   With the isolbox in the schematic, ``signoff run --only lvs`` stopped: "XD1 uses isolbox, which is neither a
   defined subcircuit nor a device of the kit", although signoff hands such a cell to the kit's KLayout deck.
   Magic's IHP technology has no isolbox generator or extraction device, and writes neither the recognition ring
   nor the text that the KLayout deck needs. Fix: signoff judges the netlist without the two isolbox lines, the
   isolated well stays drawn, and the item is a tool limitation (doc/layout.rst, Isolated p-well).

Plates shorted through a shared track
   The first LVS found topp and topn shorted. A mirrored pair of nets took one track whenever both had a span in
   a channel, and the spans of topp and topn meet at the axis under the calibration short. Fix: a pair shares a
   track only where its two spans lie apart.

Guard body apart from its tie
   The isolated well was centred on its row rather than on the guard's segment, so the ring covered the guard's
   tie and the body came out as a node of its own. Fix: the well is centred on the guard's device and tie, and
   the row grows to hold it.

Capacitor stacks on the inlet's tracks
   With three rows, a bootstrap capacitor's via stack landed on a Metal3 track of another net that runs through
   the inlet, which shorted boost_p to base_p. Fix: each stack is placed at least 0.75 um from every track that
   crosses the inlet.

Floating well ring
   The isolated well's tie to vdd was added after the tracks had been spanned, so its stub ended on a via with
   no track (Metal3 minimum area in the kit's deck) and the ring floated, which LVS does not see. Fix: the tie
   is placed with the guard's segment, before the tracks.

Area over 3000 um²
   The first sampler was 80.3 um x 54.6 um (4388 um²) in four rows a side. Fix, in steps: three rows (3742 um²),
   1.4 um between segments and the plate-to-input spacing only where a channel holds a plate (2950 um²), and,
   after the off copies, a tighter inlet (2978 um²).

Inputs coupled into the plates
   Magic found 2.0 fF from vinp to topp and 2.4 fF from vinn to topn, most of it between the switches' drain and
   source stubs, which is about 1.9 mV of held difference for the 0.8 V swap of ``sampler_hold`` against the
   0.4 mV row. Off copies of both switches from the other input first gave 5.4 fF of opposite coupling against
   3.7 fF of own (0.73 mV at tt, 0.80 mV at ff_hot). NMOS copies alone left 0.30 fF of own coupling, which adds to
   the leakage at ff_hot (0.49 mV). Fix: both copies, with the switch row ordered so that each plate stub has the
   same kind of neighbour from either input, which leaves 0.28 fF the other way (0.12 mV at tt, 0.22 mV at
   ff_hot, extracted).

Sine comparison and logic power
-------------------------------

Sine comparison aligned on the planned edge
   The first sine comparison gave the model's sine the transistors' phase 0.2 ns after the hold edge, the
   d_cosim delay, and 3 of 4 frames differed by 2 LSB at tt (``make sine-agreement SINE_FRAMES=4`` on commit
   7782c8a). The differences followed the sine's slope, as a model sampling about 0.14 ns early would give. The
   co-simulated logic's sample line starts to fall 317 ps after the nominal edge, because the clock source's
   edge is centred 50 ps after it and the logic's clock passes a kit buffer and the bridges, whereas the track
   run drives the line 0.2 ns after its own edge. Fix: the deck measures the sample line at the kit buffer's
   input in every frame, and the model's sine takes the transistors' phase at that instant less half the line's
   ramp. The same 4 frames then agree code for code (commit 9db6f34).

Logic power run limited to 10 ps steps
   The first short runs of the logic's transistor power used ``.tran 10p``, and ngspice takes the print step as
   its largest time step, so 20.75 ns cost 4.0 CPU-minutes. Fix: a print step of 0.1 ns, as in the other decks,
   which ran the same 20.75 ns in 1.1 CPU-minutes.

Sample line spread at ss_cold
   The 64-frame sine comparison at ss_cold (commit 5346506) stopped after 38 minutes of simulation because the
   logic's sample line fell 8 ps off the grid of the first frame in frame 15, against 5 ps allowed. The bridges
   move the logic's lines on the analog time steps, so the line's place in the frame spread by 10 ps at
   ss_cold and 2 ps at tt. Fix: the model's phase is taken from the median of the frames, 20 ps either side
   of it are allowed (0.15 LSB at the sine's steepest point for 10 ps), and the spread is printed. The bench can
   re-read the block runs and the converter run of an earlier run in the same folder, which compared the
   stopped run on commit de80062 without simulating it again.

Drawn blocks in the converter
-----------------------------

An ideal switch in the array's bench
   The first bench of the arrays alone sampled both top plates at vcm through ideal switches, which stood in for
   the sampler. Fix: the plates start at vcm as the samplers leave them (a start value) and float from there, with
   the sampler's and comparator's loads as fixed capacitors, and the steps came out the same (-0.3827 V at tt).

LU.b refused in the blocks' configurations
   The LU.b measurement added to the array's and the sampler's configurations was refused: a command bench of a
   drawn block must name its cell and read the extracted netlist, and the measurement reads only the GDS. Fix:
   the converter's lu_b bench measures the core, the array and the sampler, each against its own ties, and its
   figures add up over the blocks.

CI with the drawn blocks
   The first clean-clone CI run with the drawn arrays and sampler in every converter bench and their own
   configurations (commit 49db168) took 41.3 minutes of wall time and 266 CPU-minutes on eight cores, against
   the budget of 30 minutes and 200 CPU-minutes. The drawn blocks' configurations ran beside the converter's on
   eight cores of their own, so 14 simulations shared eight cores for the first ten minutes, and the converter's
   faults then kept three cores busy for 8.2 minutes. The same machine ran one sample of the unchanged offset
   bench in 94 s alone (79 and 106 s), against 66 to 71 s on average in the CI runs of cd1afe3 and 1c202fc, so
   the part of CI that the drawn blocks do not touch ran about 1.4 times slower than in those runs. adc_dc with
   both drawn blocks took 7% more CPU time than with the schematic blocks at tt (443 s against 413 s, under the
   same load).

Drawn blocks' configurations beside the converter's faults
   The drawn blocks' configurations waited for the converter's rows and ran on four cores while its faults kept
   three busy, so that the converter's rows had all eight cores. In the clean-clone CI run of commit 1dd5252 the
   rows took 30.5 minutes against 30.8, but the core's configuration alone took 8.7 minutes on four cores and the
   three configurations ended 3.8 minutes after the converter's faults (9.9 minutes), so the run took 45.3
   minutes and 298 CPU-minutes, with the same values. Reverted: the configurations run beside the converter's
   from the start again, as in 49db168.

Sampler stress on a coarser time grid
   sampler_stress simulates 262 ns with a 10 ps print step, which ngspice takes as its largest time step, and
   took 309 s a run at tt (618 CPU-seconds for the two supplies). With a 0.1 ns step and reltol=3e-4 it took
   111 s a run, but its peaks read up to 21 mV lower at 1.08 V (VDS 1.2471 V against 1.2684 V) and 3.7 mV lower
   at 1.32 V, and with a 25 ps step 31 mV lower at 1.08 V in 175 s a run, so the coarser grids miss the
   switching spikes that the stress rows hold. reltol=3e-4 at 10 ps alone took 698 CPU-seconds against 618 under
   the same load. Not taken: the deck keeps its 10 ps step (runs outside CI with ``signoff sim`` at tt on commit
   62fb08b, extracted blocks).

