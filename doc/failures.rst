Design failures
===============

Each entry is a failure seen in simulation while the blocks were designed, with its cause and the fix that is now in the design. They are kept so that the same trap is recognised when a block is changed. The figures in these notes come from the scratch simulations made while each block was designed, which are not kept, and not from the CI run.

Bias generator
--------------

Start-up never armed at ss_cold
   The first start-up used an nfet injector on vp and a pfet detector that pulled a latch node up. That node rose with vdd through the detector's drain junction and gate capacitance, so the core stayed at 0.3 nA. The polarity was reversed: a keeper and a MIM capacitor to vdd hold the sense node high, an nfet copy of the core pulls it low, and the injector drives vn.

Cascode bias made a second low-current state
   The cascode gates were first fed by a pfet diode from an nfet copy of vn. At ss_cold that branch held the core at 27 pA, because the cascodes cut the core branches off. The cascode gates now sit on vn, so there is no bias branch to stall.

Plain mirrors read high
   Without cascodes the outputs were 8% high and held their current only up to about 0.56 V. Each output unit now has its own cascode.

Bandgap
-------

Start-up relaxation oscillation
   The first injector pulled the current-source gates low, so the core overshot, the OTA slewed the gates to the rail into the zero-current state, and the 20 pF on the core delayed the next detection. The core oscillated near 0.7 V. The injector now feeds the diode-side node only, gated by ready, so the OTA raises the current itself.

Trim bit order reversed
   The first netlist gave trim0 the largest segment. The segments were renumbered so that trim3 is the most significant bit.

Trim segments cost TC
   Short segments that were not built from the R2 unit were mostly contact head, which has no temperature coefficient, and cost about 5 ppm/C. Every segment is now made of parallel R2 units.

Mismatch of 37 mV at vbg
   The pfet_01v8_lvt threshold mismatch (10.9 mV um) times an offset gain of 13 at vbg gave 37 mV sigma. A larger pair, an nfet_01v8 mirror load, wider resistor units and core mirrors at lower gm/Id bring it to 7.3 mV sigma at tt.

No model bin for a 30 um nfet_01v8
   ngspice reported only "incomplete or empty netlist". The longest nfet_01v8 bin is 20.2 um, so the load uses 20 um devices.

OTA pair in triode at 125 C
   A 2/20 mirror load put the OTA's first-stage output at 0.84 V, which drove the pair into triode and gave 208 ppm/C. The load is now two 8/20 units a side.

Right-half-plane zero in the OTA
   After the pair and core grew, the 40 kOhm nulling resistor was below 1/gm of the second stage, and the phase margin fell to 37 to 42 degrees. The OTA now uses 98 kOhm with 4.2 pF.

Overshoot and ringing on every start
   Single-corner runs of the startup bench showed the pin 141 mV above its final value at tt and 169 mV at ff_hot, and the dip bench (vdd to 1.1 V for 5 us) showed 626 mV at tt and 733 mV at ff_hot, on the circuit as first built. Probing the gate line showed three causes. During the 10 us ramp the line, which the Miller stage holds to ground, fell behind vdd because its 2 uA pull-up barely outran the ramp, so the mirror ran at up to three times its current and 20 pF on the core node took the excess. After any saturation the OTA needed about 1 us to turn round, because x carried 5 pF of second-stage gate, and meanwhile the line kept falling. On the supply's return from a dip the line sat at its floor and rose at the pull-up's slew rate while vdd rose 0.7 V in 1 us. The fixes are in the next five entries, and with all of them the startup and dip benches show no overshoot at any corner except 7 mV at ff_hot during the dip's falling edge, which comes from the buffer.

Gate line lagged the supply ramp
   A 4.2 pF capacitor, equal to CC, now feeds vdd into the OTA's mirror diode, so the Miller integrator moves the gate line with vdd. Without it the startup deck overshot by 177 mV at ff_hot and 89 mV at tt.

Second stage too slow to turn round
   The 8/20 second-stage units were replaced by 2.8/5 units, which set x within 10 mV of xd over temperature with an eleventh of the gate area. With 8/20 units and every other fix in place the dip deck overshot by 280 mV at ff_hot and 115 mV at tt.

Pull-up too weak for the supply's return
   A 5 pF capacitor on the pull-up's bias diode adds 10 pF times dvdd/dt to the pull-up current. With 2.3 pF, the value that only carries CC and the wiring, the dip deck overshot by 315 mV at tt, because the output stage is still in triode at the floor when the supply returns. Without it the overshoot was 602 mV.

Tail current boosted on supply rises
   The tail first shared the boosted bias diode, and a rise then steered extra current into x and wound it up. The tail gate now follows the bias diode through 500 kOhm with 0.8 pF to vdd. Without the filter the dip deck showed 20.4 mV at ff_hot. With 1 MOhm the tail stayed off for about 2 us after a dip to 0.3 V, and the dip deck with dip_level 0.3 showed 21 mV at tt.

Filter capacitor slowed the core during hold
   While hold is high the output filter's capacitor sits on the core node, so R2 and that capacitor set the core's settling. Once the start no longer overshot, 20 pF left the pin about 9 mV short at hold release, and the startup deck took 38.7 us at ss_hot. The filter is now about 790 kOhm and 14 pF. A first try at 714 kOhm kept R_f C_f at 10 us but moved the corner up once R2 is counted, and the noise bench gave 176.4 uVrms at tt instead of 172.3 uVrms.

The figures with one fix taken out come from scratch copies of the startup, dip and noise decks, run to 160 us where a transient, which are not kept. The 21 mV figure is from the dip bench itself with dip_level set to 0.3 V.

Buffer
------

Output stage off its current after a supply step
   With hold released, a supply step from 1.98 to 1.62 V at tt left the whole circuit at 110 uW instead of 206 uW, and the step up drew 601 uW, because Cbat fixed V(X) - V(Y) and Rlarge restores Y only over 30 ms. A pfet pair on a 0.1 uA tail now compares Y with VB and drives Y.

Restoring pair with an nfet input left Y high
   An nfet pair with a pfet mirror left Y 2 to 8 mV above VB, because the two drains sat at different voltages and a weak-inversion device's gain is only about 150. The pair is now pfet with an nfet mirror whose diode sits near VB.

Restoring mirror in triode at ff_hot
   A stack of four mirror units put the pair's reference side in triode at ff_hot (0.06 V across it), with Y 9.7 mV high. Two 0.84/20 units in series keep both drains within 20 mV of Y.

Well diode stalled the transient
   The hold switch's p-well to deep n-well junction was first modelled with the kit's pw2dn parasitic diode. ngspice warned "IKR too small" and took 5 minutes for 0.3 us of the slew run. The junction is reverse-biased and carries nothing, so it is described in a comment and not simulated.

Benches
-------

Parameters inside .control
   A measurement written as ``when v(hold)={vdd/2}`` fails inside a .control block, because vdd is a netlist parameter and not a vector there. The benches now take the threshold from the last point of the supply vector, or use a fixed level.

Record ended inside a dump
   The first top_kick run stopped 0.4 us into a sixth dump, and the hold error script refused the record. The run now stops after the fifth dump has ended.

Noise source without an AC value
   ngspice aborts .noise when the named input source has no AC value. The supply source in the noise bench now has ``ac 1``.
