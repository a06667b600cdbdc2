Design review
=============

The plan was reviewed before design work by readers who had no part in it
and who worked concrete cases through it: headroom, range, stability and
start-up at the worst corner, the sequencer's orders, and the CPU time of the
longest run. A second reading of the plan added line 12, a reading of
the plan for the drawn comparator and the corner crossings added lines 13
to 17, a reading of the plan for the model added lines 18 to 21, and a
reading of the plan for the 8-bit mode added lines 22 to 25 and 28 (its
lines 26 and 27 are about the DAC's drawn array, which is not drawn yet).
Each line below is a failing case that held, the fix now in the design, and the bench or run that
covers it. "Pending" means the covering bench is not built yet and the case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 9 34 30 23

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The sub node touches only capacitor plates, so it has no DC path. An
       operating point fails (singular matrix) and on silicon its charge is
       whatever power-up leaves; 0.19 V between the two sub nodes is 1 LSB of
       offset.
     - Each sub node has an nfet to VCM on ``top_cm``, and the two sub nodes
       a switch on ``top_short``, so both arrays sample at the same instant.
     - ``adc_codes`` at every corner, started from reset with no ``.ic`` on
       any stored node; its log shows the converged operating point.
   * - 2
     - serious
     - Regular-Vt track switches at ss, -40 C, 1.62 V reach about 111 kOhm
       near 0.9 V, a 77 ns time constant and about 44 dB SNDR at a
       near-Nyquist tone.
     - LVT transmission gates, pfet about twice the nfet, sized for the
       largest R_on C over 0.05 to 1.45 V at ss cold to stay at or under
       3.5 ns.
     - ``tgate_ron`` design bench; the model bench's sweep of the MSB's
       track gate from 0.05 to 1.45 V at every corner, and ``model_sndr``.
   * - 3
     - serious
     - A start-up test that begins with the first half of calibration cannot
       fail: that half rewrites every stored node, so even a crossed feedback
       switch prints no spread.
     - ``latch_cal_startup`` closes the loop with the held gates and the
       feedback capacitor plates forced to opposite rails, then to the same
       rail, and judges the held gates at the end of cycle 9. Reset holds the
       sequencer in cycle 35, so the first conversion is fully calibrated.
     - ``latch_cal_startup``; the planted fault ``sfb_crossed``;
       ``adc_codes`` counts its first conversion.
   * - 4
     - serious
     - A pfet in a top-plate switch sits with its gate 0.16 V above a top
       plate at 1.46 V when VDDA is 1.62 V, and leaks about 1 nA/um at ff and
       85 C, a corner no CI corner reaches.
     - The top-plate and sub-node switches pass only VCM and are nfets, with
       a leakage budget of 0.25 LSB over a conversion at ff, 85 C, 1.62 V.
     - The crossing run of ``adc_codes`` at ff, 85 C, 1.62 V with inputs
       out to codes 3 and 1020 (about ±1.49 V), in the record of the
       corner crossings.
   * - 5
     - moderate
     - With no terminating unit the DAC has 1023 steps and its first
       comparison sits 0.5 LSB off, so every positive input at a code centre
       reads one code low.
     - The sub array has a terminating unit (VREFN on the P side, VREFP on
       the N side) and the bridge is (16 + sub-node load)/15 units, which
       makes the weights binary over 1024 units with the first comparison at
       0 V.
     - ``adc_codes`` against code = floor((vin + 1.5 V)/LSB).
   * - 6
     - moderate
     - Calibration stores one sample of the preamplifier's noise and the held
       gates' kT/C for a whole conversion; ``.noise`` at the decision point
       leaves it out.
     - ``comparator_noise`` prints the rms sum of the decision noise and the
       stored term from ``.noise`` of the closed calibration loop.
     - ``comparator_noise``; ``model_sndr``, whose model draws the stored
       term once a conversion and the decision noise at every decision.
   * - 7
     - moderate
     - Releasing the DAC code after the last bit while the top plates float
       sends a top plate to -0.63 V at +1.4 V input and forward-biases the
       switch junctions every conversion.
     - The final code stays on ``dac[9:0]`` through cycles 33 and 34, the top
       plates are clamped to VCM in cycle 34 and tracking starts in cycle 35.
     - ``adc_codes`` fails when a top plate leaves -0.2 V to VDDA + 0.2 V;
       ``seq_bench``, which checks that dac[9:0] equals the code through
       cycles 33 and 34 and that trk rises only after the clamp.
   * - 8
     - moderate
     - One sequencer edge opens S_CSCD, S_DIFFMD and S_BIAS, another opens
       S_FB and changes the loads over. In the wrong order the stored current
       is lost, and 100 ps of skew leaves about 3 mV.
     - The latch makes both orders locally with inverter delays.
     - ``comparator_offset`` at ss_cold and ff_hot over 30 seeds.
   * - 9
     - moderate
     - The latch's reset and decided levels sit close to the output
       inverter's trip point, so both outputs can read as decided in reset.
     - The output stage keeps a 0.15 V window on both sides of its trip
       point at the corners that squeeze it, with regular-Vt input devices.
     - ``comparator_resolve``; ``adc_codes`` fails when ``cmp_p`` or
       ``cmp_n`` is low at the end of any latch reset.
   * - 10
     - moderate
     - A fixed bench current and poly loads move the preamplifier's gain from
       3.84 at ss cold to 2.43 at ff hot, outside a 2.5 to 3.5 window.
     - The window is 2.4 to 4.0, and the noise and offset budgets refer the
       latch through 2.4.
     - ``preamp_char`` design bench; ``comparator_noise`` at ff_hot.
   * - 11
     - moderate
     - The CPU count left out the second transistor run of
       ``model_agreement`` and the offset search of each model sample.
     - Whole converter decks state a 1 ns maximum step. The model's own
       offset search is shorter than ``comparator_offset``'s (9 steps over
       ±20 mV). The first fix, taking the comparator's offset and noise
       from nominal runs under mismatch, could not stand (line 21).
     - The wall times that ``.ci/run`` prints.
   * - 12
     - serious
     - At +1.4 V input all 16 sub units track 1.45 V; when their bottom
       plates step to 0 V in cycle 13 the sub node falls to about -0.65 V, so
       its off nfets conduct and the sampled charge leaks, about 2.6 LSB.
     - Only the main array samples. A 64th main unit tracks the input and
       goes to VCM after tracking, and the sub array's bottom plates sit at
       VCM while tracking. The sampled charge and the transfer are unchanged.
       ``cdac_steps`` at tt gives a sub node between -15 mV and 1.48 V at
       +1.4 V input and between 81 mV and 1.40 V at -1.4 V, so it dips just
       below ground but stays far above the -0.1 V where its switches start
       to conduct.
     - The project's own rows ``sub_node_low_pos`` and ``sub_node_low_neg``
       (``cdac_steps`` at +-1.4 V input, every corner, sub node at least
       -0.1 V); ``adc_codes`` at every corner.
   * - 13
     - serious
     - Once the comparator is drawn, every bench simulates its extracted
       netlist, which is written from the GDS even when LVS fails. A planted
       S_FB fault that crosses the switch in the schematic alone leaves the
       simulated latch uncrossed, so ``latch_cal_startup`` passes with the
       fault in.
     - The S_FB fault crosses the switch in the schematic and in the layout
       script alike and rebuilds the layout before the run.
     - The ``sfb_crossed`` fault of the models configuration, run on the
       extracted comparator.
   * - 14
     - serious
     - With the preamplifier and the latch drawn as two cells, the wires
       between them (``pre_p``, ``pre_n``) lie in no checked layout. Crossing
       them inverts every decision and passes DRC and LVS, and their
       capacitance is never extracted. Benches of the latch rows that
       instantiate the bare latch would run a schematic without its wire
       estimates.
     - The comparator is drawn and listed as one cell, ``odic_comparator``,
       whose schematic holds both blocks. ``latch_cal_loop`` and
       ``latch_cal_startup`` instantiate the whole comparator.
     - LVS of ``odic_comparator``; every comparator row on the extracted
       cell.
   * - 15
     - moderate
     - CI built only the sequencer library, so a clean clone has no GDS and
       DRC, LVS and extraction cannot run. A layout fault with no rebuild
       leaves the clean GDS in place and is never seen.
     - ``make`` builds the GDS from the layout script, and the layout fault
       rebuilds it (``make layout``). One input finger left out is 48 against
       64 um of width a side, far outside LVS's 1 % tolerance.
     - Clean-clone CI; the ``layout_finger`` fault of the comparator
       configuration.
   * - 16
     - moderate
     - The calibration loop was measured opened at S_FB with a replica of
       estimated loads on HG1, so after extraction the real C_FB plate and
       S_FB resistance would no longer be in the measured loop.
     - ``latch_cal_loop`` keeps the loop closed and measures it by double
       injection (voltage and current) between the S_FB channel and the
       C_FB plate, in a copy of the comparator's netlist with that one
       terminal moved. Every extracted element stays in the loop.
     - ``latch_cal_stability`` on the extracted comparator; the bench's own
       tests on a loop of known gain.
   * - 17
     - moderate
     - A failing crossing kept as a row by adding a corner to the models
       configuration would run every row there, about 5 CPU-minutes more for
       each corner, and bind locked rows at a corner the specification does
       not name.
     - A crossing case kept as a row goes into a small configuration of its
       own, with that crossing's corner and the short bench only.
     - The record of the corner crossings lists each crossing and where its
       case is kept.
   * - 18
     - moderate
     - The kit ships two model sets that disagree on MIM matching by six
       times: 0.47 %·um/√(WL) in the combined models that signoff loads and
       2.8 %·um/√(WL) in the older ngspice library. A figure from the older
       set (worst DNL of 30 seeds near 2 LSB) would send the design the
       wrong way, and one taken silently from the combined set hides a real
       sensitivity.
     - Every figure comes from signoff's header. No deck or script includes
       a kit library itself, and the model's capacitor weights come from
       simulations of the DAC under that header. The datasheet states
       the DNL that the older set's coefficient would give.
     - ``model_dnl`` (30 seeds at ss_cold and ff_hot); the datasheet, from
       ``make model-oldmim`` (worst of 30 seeds 1.27 and 1.36 LSB at
       ss_cold and ff_hot with the older coefficient).
   * - 19
     - serious
     - The DAC and the preamplifier settle in series in the A phase. After
       the full-scale first comparison the preamplifier starts the bit-8
       trial clipped, so with the input on the 256 or the 768 code edge a
       residue at the fire instant moves that edge. A model without
       settling prints the capacitor DNL alone, and ``model_agreement`` at
       code centres cannot see a shift under 0.5 LSB.
     - ``dac_settling`` holds the residue at the fire instant within
       0.1 LSB, input-referred, at every corner. The model carries the
       preamplifier's pole, clip level and slew rate and the bit drivers'
       pole from its own block simulations. The drawn comparator first gave
       0.134 LSB at ss_cold, and C_L went from 6 x 6 to 5 x 5 um.
     - The project's own row ``dac_settling_residue``; ``model_dnl``.
   * - 20
     - moderate
     - ``model_dnl`` with 30 samples and no corners would be sampled at tt
       alone, where settling is fastest and the capacitor corners are
       nominal, while the specification binds DNL at the worst corner.
     - The row samples 30 seeds at ss_cold and at ff_hot.
     - ``model_dnl``.
   * - 21
     - moderate
     - Benches share no results, so a model sample cannot take the
       comparator's offset and noise from another run.
     - Every run of the model bench simulates its own blocks at its corner
       (DAC weights, preamplifier, offset search, noise, track gate), so
       under mismatch each sample has its own weights and offset.
     - The parameters that each ``model`` run prints with the deck that
       gave them; the run times that ``.ci/run`` prints.
   * - 22
     - serious
     - In 8-bit mode the latch, the bias, the buffers and the reference draw
       what they draw in 10-bit mode. With the 10-bit tail off and a 1 uA
       8-bit tail the macro takes about 17 uW at tt, so a 16 uW row could
       only be met with a tail under one 0.5 uA bias unit, and the 10-bit
       tail left on in 8-bit mode gives about 22.5 uW.
     - The 8-bit tail is two bias units (1 uA), the 10-bit tail is turned
       off at its own gate in 8-bit mode, and the row is 18 uW.
     - The project's own row ``power8_analog`` (``adc_modes``, 8-bit frames
       only).
   * - 23
     - serious
     - An unselected path that only opens its loads leaves its C_L, wiring
       and drains (about 140 fF) on the latch's inputs. With 8-bit loads of
       200 kOhm or more the 8-bit pole reaches 30 ns, and the recovery from a
       full-scale decision to the right sign for 1.5 mV passes the 122 ns A
       phase. The 8-bit path's capacitance also slows the 10-bit path.
     - Each path reaches the latch's inputs through its own pair of nfet
       switches, with its C_L on its own side of them, so the latch's inputs
       carry only the unselected switches' junctions.
     - ``comparator8_resolve``; ``comparator_resolve`` and
       ``dac_settling_residue`` in 10-bit mode on the same cell.
   * - 24
     - serious
     - Reset and en low hold the counter in cycle 35, so a mode loaded only
       when leaving cycle 34 keeps its reset value through the first
       conversion after power-up, reset or wake-up. With res8 high that
       conversion runs in 10-bit mode, and 8-bit code centres cannot show it,
       since code[9:2] is right either way.
     - ``mode8`` loads from ``res8`` on every edge that leaves cycle 34 or
       35, the edges that hold cycle 35 included, and rst_n clears it.
     - ``seq_bench`` (power-up and en rising in each mode, a res8 change at
       every cycle of a conversion, reset mid-conversion with res8 high);
       ``seq_reset`` with res8 at either level.
   * - 25
     - serious
     - A separate agreement bench for the 8-bit mode would repeat the
       transistor transient, and a model that needs the 8-bit parameters in
       every file would make all 66 model runs characterise the 8-bit path
       too. CI would grow past its 30 minutes.
     - One command bench, ``adc_modes``, runs the converter in both modes
       once a corner and prints ``codes8_corners``, ``mode_change``,
       ``power8_analog`` and ``model8_agreement``. The 8-bit parameters are
       an optional group of the model's file, and the model stops with an
       error if mode8 rises without them.
     - The run times that ``.ci/run`` prints; ``tests/test_model.sh``.
   * - 28
     - moderate
     - A 10-bit preamplifier's gain moves from 3.84 at ss_cold to 2.43 at
       ff_hot, so an 8-bit path sized for a gain of 2 at ss_cold falls to
       about 1.3 at ff_hot, where kT is highest and the noise row hardest.
     - The 8-bit path is sized for a gain of at least 2 at ff_hot, and its
       pole is checked at ss_cold with the latch-side load.
     - ``comparator8_noise`` at every corner; ``comparator8_resolve``;
       ``preamp8_char`` and the model's ``preamp8_gain`` at each corner.
