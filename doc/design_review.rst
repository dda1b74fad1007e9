Design review
=============

The findings below come from two readings of the plan against the specification, both made before the circuits were designed. Each finding held for the plan. The table gives the failing case, its severity, the fix that went into the design (or the reason there is none) and the test or run that covers it. Runs named here are ``signoff run`` on ``signoff/bgr.toml`` (locked corners) and on ``signoff/bgr_crossings.toml`` (crossings and opposite resistor spreads), both on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - serious
     - Core cascodes biased from vbpc get at most 0.3 V of VSG under the R4 drop, so the core carries nothing.
     - M1 to M3 have no cascode. R4 raises their output resistance. vbpc is not a core port.
     - tc, system and startup benches at every corner; crossing runs
   * - DR-2
     - serious
     - Inside the loop R4 cancels, and with the compensation capacitor to vss PSRR at 1 kHz is 35 to 38 dB.
     - MIM from vg to vdda, amplifier gain of 80 dB or more (80 to 85 dB open loop over the corners).
     - psrr bench, 0.1 Hz to 1 kHz, worst value, every corner
   * - DR-3
     - serious
     - The 10 MOhm meter on the test pin draws 128 nA, which a 1 uA buffer tail turns into 8 to 14 mV of error.
     - Buffer tail of 10 uA or more in test mode.
     - testpath bench with 20 pF and 10 MOhm, every tap, every corner
   * - DR-4
     - serious
     - A switch in M6's gate leaves the gate floating, so M6 keeps injecting, and DC and transient disagree.
     - m6off opens a PMOS switch in M6's source, and a clamp ties M6's source to its gate while off.
     - system bench m6off step; tc bench records the m6off curve (tc_m6off_ppm)
   * - DR-5
     - serious
     - At 3.0 V, 105 C, ss and high resistors vg falls below the amplifier's floor and the loop opens.
     - M1 to M3 in their own n-wells and widened to W=40 L=2. vg stays above 0.66 V at ss_cold.
     - crossing runs: ss and ff at 3.0 V and 105 C, ff at 3.6 V and -40 C, ss at 3.0 V and -40 C with low resistors
   * - DR-6
     - serious
     - The knee sits above room temperature, so a room-temperature tester sees no m6off step and a dead M6 reads as good.
     - The m6off step is read at a hot insertion (85 C or above).
     - system bench: m6off step of 2 to 20 mV at ff_hot, under 2 mV at 27 C and below
   * - DR-7
     - minor
     - The sigma budget did not match the kit's mismatch coefficients.
     - R4 at W = 1 um, sinks and loads enlarged to 800 and 640 um2 a side (see the failure log).
     - mismatch row, 30 samples
   * - DR-8
     - minor
     - Thick-oxide models stop at L = 20.2 um.
     - No device is longer than 20 um.
     - every bench, which fails with no model
   * - DR-9
     - minor
     - A 15-clock frame is copied and sets the wrong mode.
     - The shadow copy needs exactly 16 bits.
     - tar bench cases with 15 and 17 clocks; system bench 15-bit frame
   * - DR-10
     - minor
     - A vccd dip with rst_n high leaves the register random.
     - The system's power-on reset holds rst_n low below 1.62 V, and the shifters give normal levels without vccd.
     - startup bench, a 10 us vdda ramp with vccd held at 0 V (row vccd_absent)
   * - DR-11
     - minor
     - A start-up that senses vbe cannot tell a started core from a stopped one over temperature.
     - The start-up senses a small PMOS on vg.
     - startup bench, 10 us and 1 ms ramps, every corner and crossing
   * - DR-12
     - minor
     - The locked configuration has no DRC, LVS or extraction, so a drawn core would be judged on its schematic.
     - The drawn core gets its layout key and a configuration of kind analog.
     - not built yet (listed)
   * - SR-1
     - serious
     - R4 and R1 are separate materials, and at opposite kit limits the knee moves far enough to break the TC and the vg range.
     - No sizing held both extremes (three attempts in the failure log). The planned R4 trim is the cure.
     - crossing rows crossing_tc and crossing_headroom, on the pending list where they miss
   * - SR-2
     - serious
     - Without mismatch a dead chopper gives the same 0 mV step as a working one, so no bench notices.
     - The chop bench unbalances one folding node by a known current and requires opposite shifts in the two phases and a step of twice the offset.
     - chop bench (row chop_function) and the chopper_unconnected fault. The load-side unbalance is not built yet (listed)
   * - SR-3
     - serious
     - Settling measured against the last sample passes a core that never started or still creeps.
     - Settling is measured against the operating-point VREF at the same corner, and the run fails unless VREF holds within 1 % for the last 20 us.
     - startup bench; figure script tests with a flat wrong value and a creeping end
   * - SR-4
     - minor
     - The plan counts bits from sen rising but clears the count only on a frame-end clock, so an abort makes the tester and the RTL disagree.
     - Only a rising sclk with sen low ends a frame, one is needed before every frame, and the count saturates above 16.
     - tar bench cases: 5 bits, abort and 16 bits (dropped); 8 and 8 around an unclocked sen pulse (loaded)
