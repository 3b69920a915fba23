galram design review
====================

R1-R9 were found in the plan before any circuit existed, R13-R19 in a second pass
over the landed macro's netlists, benches and a clean-clone CI run, and R10-R12 and
R20 onward are the project's own cases. Each line gives the failing case, its
severity, what was done about it, and the test, row or run that covers it with its
result now. Results come from .ci/run on a clean clone of c1b754d, 2026-12-26
(SIGNOFF PASS), where the whole-macro rows and the loop ran on the extracted array
with the periphery's schematics, unless a line names another run. R30, R31 and R33
onward give results from .ci/run on a clean clone of f29d264, 2026-12-27 (SIGNOFF
PASS on all six configurations), where every whole-macro row ran on the extracted
array, decoder, column periphery, sense amplifiers and timer with the generator's
schematic. R32-R35 come from a second review of the plan for the drawn macro and
the tracked GNDH, and R36 from the signed-off macro's waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by, result now
   * - R1
     - ``sae = done & !wen`` fires at the end of every write, so the SAs latch the
       written bitlines into ``q``
     - high
     - ``ren`` held for the whole read cycle, ``sae = done & ren``, an output latch
       set only while ``sae`` is high
     - ``pattern`` counts any ``q`` change outside a read (``function_*`` rows):
       0 bits at every corner, in 8 samples and at 1.35 V (met)
   * - R2
     - address, data and precharge-off are not ordered ahead of the wordline and
       write drivers, so an early enable writes the previous row
     - high
     - ``wl_en`` passes a copy of the address path and a skew stage; write drivers
       wait for precharge seen off at the far end and for ``wle``
     - ``skew_late_address``: 0 bits at tt, ss_cold and sf_cold (met)
   * - R3
     - ``rwl`` driven straight from the enable runs ahead of the wordline, so the
       SAs fire on too small a split at fs_hot
     - high
     - ``rwl`` is a dummy row driven by a copy of the wordline driver, the replica
       cells at its far end
     - ``wl_pulse_split`` (split at ``sae`` >= 90 mV, twice the SA's 3-sigma
       offset at its 15 mV budget, every corner): 305.2 mV at fs_hot, the least (met)
   * - R4
     - no wake after reset or a short standby: writes run with GNDH near 0 V
     - high
     - ``ready`` low for a wake count after reset and after ``stby`` falls; the
       generator's start-up mended so that GNDH is in its window by then
     - ``wake_*`` rows: 0 bits, gndh 137.2-175.8 mV at tt, ss_cold and ff_hot (met)
   * - R5
     - one OTA bias for both modes, and runs of accesses walk GNDH out of its
       window
     - high
     - OTA tail scaled with the pull-up from one ``ibias``, Miller compensation for
       both modes
     - ``stability_*``, ``runs_gndh_*``: 50.4-54.1 deg active and 65.6-83.8 deg
       standby; gndh 138.3-171.0 mV through the pattern's runs (met)
   * - R6
     - a same-data rewrite draws far more charge out of GNDH than budgeted
     - high
     - ``done`` releases the write drivers and gates the wordline's last stage;
       the burst includes same-data rewrites
     - ``gndh_low``: 131.2 mV at sf_cold, the least (met)
   * - R7
     - the flow's check of ``t_seq`` did not cover 1.5 V
     - medium
     - the flow's slow corner at ss_n40C_1v44 with a 5% derate
     - ``flow_setup``: +0.070 ns at the slow corner, hold +0.059 ns at the fast (met)
   * - R8
     - the CI time budget did not add up
     - medium
     - whole-macro runs from ``.ic`` states, faults on short benches, per-bench
       times in the README
     - see R16
   * - R9
     - the model's access equation missed stages and used the wrong swing
     - medium
     - timer and input terms added, the replica term with V_M from the timer
     - ``model_agreement`` at every corner: 1.5-9.1 %, the most at ss_cold (met)
   * - R10
     - ``a`` and ``d`` launched after ``wl_en`` write the wrong row or data
     - high
     - see R2; the sequencer's outputs may lag ``wl_en`` by at most 0.4 ns, which
       the flow is to bound
     - ``skew_late_address`` (0.4 ns late): 0 bits at tt, ss_cold and sf_cold
       (met); the flow's address skew 0.22 ns, 0.18 ns inside the row's 0.4 ns
       (``flow_skew``)
   * - R11
     - no row shows a weak cell flipping within the self-timed pulse when cold
     - high
     - the burst measures each written cell's flip against the wordline's fall,
       with mismatch in the cells and the replica
     - ``wl_pulse_flip`` at ss_cold and sf_cold: 0.494 ns at ss_cold and 0.365 ns
       at sf_cold (met)
   * - R12
     - precharge could start before the wordline is off, and the wordline reopen
     - high
     - precharge turns on only once ``pre_n`` and ``wle`` are both low
     - ``skew_early_precharge`` (``wl_en`` 1 ns late): 0 bits at tt, ss_cold and
       sf_cold (met)
   * - R13
     - leaving standby, the active bias returns 0.35-0.55 us after ``stby`` falls,
       so writes after ``ready`` walk GNDH down and it later overshoots
     - high
     - every current source hangs on the always-biased ``ibias`` line and the
       active ones are switched at their drains, so the 60 uA pull-up and the tail
       are back within nanoseconds; a capacitor from the inverted ``stby`` cancels
       the drains' kick on ``ibias``
     - ``wake_*`` rows (a short and a settled standby, accesses from ``ready``):
       0 bits after a short and a settled standby; gndh 137.2-175.8 mV (met)
   * - R14
     - entering standby, the shunt still sinks 60 uA and GNDH collapses for
       microseconds
     - medium
     - a capacitor from the inverted ``stby`` kicks the shunt gate by the step the
       30-fold change of pull-up needs, and a second one on gndh takes back what
       reaches it; the standby bench measures a settled standby
     - ``standby_gndh`` and the ``wake_*`` rows: settled standby gndh 149.1-155.2
       mV at ff_hot (mean -/+ 3 sigma, met); the wake rows met
   * - R15
     - ``wen`` is not ordered against the self-timed wordline
     - medium
     - ``wen`` is a level launched on the rising edge and held for the cycle, like
       ``ren``, covered by the skew stage; the skew case changes row and data on
       every access
     - ``skew_late_wen`` (0.4 ns late): 0 bits at tt, ss_cold and sf_cold (met)
   * - R16
     - CI took 72 minutes on 8 cores; single samples took 25-30 minutes in gmin
       stepping
     - high
     - the benches hold the initial state through switches released at 15 ps
       instead of ``.ic``, so an operating-point iteration costs 9 ms instead of
       0.32 s; ngspice's transient operating point is deselected so that a failed
       one stops the run; the sense amplifier's output stage has 14 devices
       instead of 22; the settled standby has its own short wake deck; the
       standby bench runs 540 ns at a 1 ns step cap (the pattern's went back to
       0.5 ns, R30);
       the build runs beside the tests; the reset and the wake count ahead of
       the first access run at 5 ns a cycle in the burst, pattern, skew and
       model decks (the same figures to five digits, 13 % fewer time points in
       the burst)
     - ``.ci/run`` time and the README's time table: ``make check`` took 2,188 s
       (36.5 minutes; 2,472 s and 2,531 s in later runs of the same circuits, a678cc0 and 07872ab, and 2,309 s and 2,234 s with the short waiting cycles, 300d670 and 43de503) on 8 cores with eight runs at once, every run within 1.4
       times its bench's median, 2.26 GB a whole-macro run; met against the
       45-minute bound, not the 30-minute aim (``ci_time`` in ``signoff/pending``)
   * - R17
     - the README's table re-judged what signoff judges
     - medium
     - the table copies signoff's ``spec/table.md`` and its verdicts
     - ``tests/test_results.py``; README
   * - R18
     - the benches' supply was an ideal source, and its current rang from point
       to point
     - low
     - 1 Ohm and 1 nF on each supply in the whole-macro decks
     - ``macro_current``: 193.96 uA before, 193.8 uA after (burst, tt, nominal)
   * - R19
     - the write-margin script did not check that the flip follows the ramp's
       start
     - low
     - the check is made
     - ``tests/test_wm.py`` (an upset before the ramp must fail): passes
   * - R20
     - near balance at 1.5 V and -40 C the sense amplifier's latch regenerates
       with a time constant near 2 ns, so a small split would cost access time
     - low
     - none needed while the split at ``sae`` is large; the offset bench decides
       from the latch nodes
     - ``wl_pulse_split``: 305.2 mV at fs_hot, the least (met)
   * - R21
     - at ff_hot the replica-timed wordline pulse is short against a weak cell's
       flip (0.078 ns of margin, mean - 3 sigma, in the first runs)
     - medium
     - none yet: the margin is positive at every corner
     - ``wl_pulse_flip`` at every corner: 0.090 ns at ff_hot, the least (met)
   * - R22
     - from reset, gndh starts at 0 V and the OTA output at its low rail, so gndh
       overshot to 410-470 mV and settled only after 216-326 ns
     - high
     - a floor clamp on the shunt gate and a pull-up boost while gndh is far below
       ``vref``
     - ``wake_*`` rows, ``gndh_settle`` (schematic: 140 mV in 44-70 ns, peak 151.5-168 mV):
       the wake rows met (gndh 137.2-175.8 mV from the first access)
   * - R23
     - the ``ibias`` line now carries about 3 pF of mirror gates and decoupling, so
       at power-up it needs roughly 10-15 us on 0.2 uA (an estimate, not simulated)
       before the generator's currents are right
     - medium
     - none in the circuit: the host must hold ``stby`` low while the supply
       ramps and keep reset asserted for 10 us after ``vdd`` and ``ibias`` are
       up, because the 4-cycle wake count covers only the last 100 ns
     - ``gndh_powerup`` (``stby`` low, ``vdd`` and the ``ibias`` source rising
       from 0 V over 1 us, the idle array as load): gndh enters its window
       4.5-8.3 us and 145-155 mV 5.5-8.5 us after the ramp, the most at sf_cold,
       and peaks at 273-415 mV on the way (``signoff sim signoff/galram.toml
       gndh_powerup --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2``,
       schematic); no row, the host's wait is stated
   * - R24
     - at ff_hot every read swings the bitlines fully into gndh (about 0.6 pC,
       four times the read budget), and the extracted bitlines will add to it;
       gndh_high stood at 183.1 mV against 190
     - high
     - MOS decoupling on gndh beside the MIM, 21 pF at first and now 6.3 pF for
       the loop's crossover (R26); the extracted bitlines carry 5.8 fF each
     - ``gndh_high``: 174.8 mV at ff_hot (mean + 3 sigma, met), with 6.3 pF of
       MOS decoupling (R26) and the extracted bitlines (5.8 fF each)
   * - R25
     - in a write only one bitline is driven, and the other floats; at sf_cold the
       selected cell pulled it to 0.39 V, so a weak cell (sample 4 of the burst)
       was not written
     - high
     - cross-coupled pfet keepers on every bitline pair hold the undriven side at
       vdda
     - ``wl_pulse_flip`` and the burst's reads at sf_cold: 0.365 ns at sf_cold
       (mean - 3 sigma), every read right (met)
   * - R26
     - at tt and the hot corners the active loop crosses over at 3.6-4.8 MHz,
       below the 5 MHz the output-impedance budget assumes
     - medium
     - the crossover sits near gm(shunt) / C_gndh, and the shunt's gm falls with
       temperature in weak inversion; the MOS decoupling on gndh cut from 21 to
       6.3 pF and the OTA's active tail raised from 8 to 12 uA
     - ``loop`` at the five corners on the extracted array: 5.27 MHz at fs_hot,
       the least, 50.4-54.1 deg active, 65.6-83.8 deg standby and at most
       1.18 kOhm up to the crossover (met)
   * - R27
     - the drawn wordlines carry 26.6 fF of wiring and rwl 30.5 fF, against the
       13 and 22 fF estimated in the schematic (the poly and its met1 strap over
       every cell), so the wordlines rise later and the self-timed pulse is
       shorter against a weak cell's flip; the bitlines carry 5.8 fF against 10
     - medium
     - none in the circuit: every whole-macro row now runs on the extracted array
     - ``access_time``: 6.64 ns at ss_cold (mean + 3 sigma, met; 6.40 ns on the
       schematic); ``wl_pulse_flip``: 0.090 ns at ff_hot, the least (met;
       0.071 ns on the schematic)
   * - R28
     - the capacitance-only extraction leaves out the resistance of each
       pull-down's path to the gndh rail, about 100 Ohm by hand (three 185 Ohm
       diffusion contacts, li and the via stack), some 20 mV of local rise for
       the nanosecond of a read; along a row the met3 rail drops about 0.13 mV
     - medium
     - each pull-down source has two contacts of its own and a third shared at the
       column boundary, and the via stack to the rail is doubled
     - hand estimate only (``docs/layout.md``); no bench sees it, and an
       extraction with resistance (``parasitics = "rc"``) has not been run
   * - R29
     - the extracted array is flat (``xr15_xc3_q``), and a deck's probe or
       initial-state switch on the schematic's name ``xdut.xarray.xr15.xc3.q``
       inside the macro's top makes a new, empty node without any error, so the
       cells would start from nothing
     - high
     - the stimulus, the burst deck and post and the model's array deck name the
       extracted nodes; the burst stops on a column it cannot find
     - every whole-macro row on the extraction (met); the burst's column check
       (``tests/test_burst.py``)
   * - R30
     - with KLU, the extracted array and a 1 ns step cap, one 0.46 ns step at
       sf_cold landed an idle sense amplifier's output keeper in its other state
       and ``q5`` changed in a write (pattern, first run on the extraction)
     - high
     - the pattern runs at a 0.5 ns step cap, as the burst does; the same run held
       with SPARSE and with the schematic array. A bench of the sixteen amplifiers
       through a read and two writes with ``sae`` low (``sa_keeper``) shows the
       keeper never short of margin, so the flip was numerical; the drawn stacks'
       inner nodes are bare 0.25 um diffusion. The pattern stays at 0.5 ns: 1 ns
       gave only 8 % at sf_cold
     - ``sa_keeper`` (``signoff/galram_sa.toml``, sf_cold, 8 samples, extraction):
       at least 447 mV to the keeper's trip against a 250 mV floor (met; 416 mV on
       the schematic); ``function_*`` rows at every corner: 0 bits, in 8 samples
       and at 1.35 V (met)
   * - R31
     - the whole-macro decks integrate with the trapezoidal rule at a 0.5 ns step
       cap and ``xtrtol=7``; against a reference at a 0.1 ns cap, ``reltol=1e-4``
       and ``xtrtol=1`` (trapezoidal and gear agree there to 1 ps and 0.01 mV), the
       burst of sample 0 reads, CI setting against reference: access 6.42 against
       6.02 ns at ss_cold, 5.75/5.64 at sf_cold, 2.81/2.76 at tt, 2.08/2.03 at
       ff_hot; gndh's low 140.6 against 135.6 mV at sf_cold and 0.5-1.2 mV below
       the reference elsewhere; the flip margin 0.03-0.14 ns short; the current
       0.3-5.2 uA high; the split within 51 mV of 1,300-1,560 mV. The model's
       transistor reference (``benches/model_reference.sp``) reads 6.11 against
       5.97 ns at ss_cold, so ``model_agreement`` there reads 9.1 % where the
       reference setting gives 6.9 %
     - medium
     - none in the settings: the accurate settings took 25-70 % longer, which
       would put CI over its 45-minute bound, and the faster ones scatter further
       (``docs/failures.md``, "No ngspice setting made the whole macro faster at
       the same accuracy"). Every error but one lies on the safe side of its
       limit; the exception, gndh's low at sf_cold, is 5 mV high, and
       ``gndh_low`` there (131.2 mV, mean - 3 sigma, in the c1b754d run; 135.5 mV
       in the run of 300d670, whose decks start the accesses 100 ns earlier) keeps
       16 mV over its 110 mV limit after it
     - reference decks run by hand from the folders of ``signoff sim
       signoff/galram.toml burst --samples 0`` at ss_cold, sf_cold, tt and ff_hot
       and of ``signoff sim signoff/galram.toml model --corner ss_cold`` (not in
       CI: 2-11 minutes each). On the drawn leaves (the same check, burst of
       sample 0, decks from ``signoff sim`` of the drawn macro): access 5.46
       against 5.29 ns at ss_cold, 5.00/4.83 at sf_cold, 2.64/2.57 at tt,
       1.95/1.91 at ff_hot; gndh's low 1.7 mV high at ss_cold and 0.9 mV at
       sf_cold, within 0.4 mV elsewhere; gndh's high within 0.2 mV; the flip
       margin 0.04-0.11 ns short; the current 0.0-5.3 uA high; the split within
       25 mV. Device bypass erred by as little on sample 0 but lost the
       generator's bias in half the sf_cold samples in CI, so it is not used
       (``docs/failures.md``)
   * - R32
     - a 125-165 mV tracking band leaves the GNDH window at sf_cold (the burst's
       14.5 mV dip on a 125 mV target, read 5 mV high by CI's settings) and at
       ff_hot (165 mV plus a 24.8 mV rise)
     - high (for the tracked mode)
     - the band is to be set per corner from the burst's and the runs' excursions
       at R31's reference settings plus a stated margin, today a floor near 135 mV
       at sf_cold and a ceiling near 160 mV at ff_hot, and the tracked bursts at
       those corners rerun at the reference settings whenever the law changes
     - not built: the replica-tracked GNDH stands in ``signoff/pending``
       (``gndh_tracked``); the tracked burst rows at sf_cold and ff_hot and a
       reference-settings run will show it
   * - R33
     - CI would pass the 2-core limit: 265 run-minutes at about 1.25 times less
       crowding is about 110 minutes on 2 cores, and drawn unit arrays extracted
       as separate devices would add 11 % a run
     - high
     - every drawn device is one gate, so each extraction holds exactly the
       schematic's devices; the periphery's extraction is flat with numeric sizes,
       which ngspice expands far faster than the schematics' parameterised
       subcircuits; glibc's heap on transparent huge pages; the leaves' own
       configurations run beside the macro's; the README's time table gives each
       bench's split and the 2-core estimate
     - ``tests/test_extracted.py`` (extracted = schematic devices for every drawn
       leaf): passes; README time table (clean clone of 2b58339, on a host of the
       slower kind): ``make check`` 4,047 s on 8 cores, 527 run-minutes, and about
       241 minutes estimated for 2 cores, a run being 1.10 times faster two at a
       time on that host, over the 45-minute bound and over 100 minutes; the
       fastest run (clean clone of bb7127c, a faster host): 2,184 s and 289
       run-minutes, about 111 minutes for 2 cores, within 45 minutes and over the
       30-minute aim (``ci_time`` in ``signoff/pending``)
   * - R34
     - no MIM fits on the drawn array's 1.23 um gndh rails, and a reservoir drawn
       outside ``galram_gndh`` would leave its LVS or its extraction
     - medium
     - the whole 20 pF reservoir is to be drawn inside ``galram_gndh``'s own layout
     - not built: ``galram_gndh`` is still its schematic (``gndh_layout`` in
       ``signoff/pending``); its LVS and the burst rows on its extraction will show it
   * - R35
     - ``galram_gref`` could not tell standby from active, so its active current
       would stay on in standby (11.7 uA against 8 uA at ff_hot)
     - medium
     - ``stby`` is a port of ``galram_gref``, which switches its active units at
       their drains as the generator does
     - not built (``gndh_tracked`` in ``signoff/pending``); the standby row with
       ``trk`` high, the tracked wake and the loop with ``trk`` high will show it
   * - R36
     - reads are large-signal on a 16-row bitline: the bitlines split by 1.0-1.8 V
       at ``sae`` and each read sends 0.5-0.6 pC into gndh, not the planned
       0.15 pC
     - high (for the plan)
     - the plan's read budget is large-signal; the read's charge is carried by the
       reservoir and the MOS decoupling and sets the window's high side
     - ``gndh_high`` at every corner on the drawn periphery: 182.7 mV at ff_hot
       (mean + 3 sigma, met), 7.9 mV above the estimated wires' 174.8 mV;
       ``wl_pulse_split``: 242.5 mV at fs_hot, the least (met); the read's charge
       and swing printed by the burst's post are not built yet (with the tracked
       GNDH)
   * - R37
     - drawn into an extracted wordline's load, the decoder took 2.59 ns from
       ``wl_en`` at the pin to the wordline at ss_cold, against the 1.7 ns that the
       access budget gives address, enable and wordline; its long-channel skew
       pair alone took 1.19 ns there
     - high
     - the skew stage is one slow falling edge on a 0.42/1.4 nfet, which still
       covers 0.4 ns of late address at every skew corner; the wordline driver's
       pfets at 4.5 um and the paths' buffers up one size
     - ``rowdec_delay`` (``signoff/galram_rowdec.toml``, ss_cold, extraction):
       1.635 ns (met); the skew rows on the drawn decoder: 0 bits at tt, ss_cold
       and sf_cold (met)
   * - R38
     - the drawn ``sae`` line along the sixteen amplifiers carries 69 fF against
       the 14 fF estimated, so its edge at ss_cold is 0.51 ns
     - low
     - none in the circuit: the timer's budget holds it
     - ``rtimer_delay`` (rbl to sae at ss_cold, extraction): 0.765 ns against
       1.2 ns (met); ``access_time``: 5.64 ns at ss_cold (mean + 3 sigma, met;
       6.64 ns on the estimated wires)
   * - R39
     - the parameterised subcircuits of the periphery's schematics cost about
       50 s of expansion a whole-macro run on a slow host, because ngspice keeps
       every model bin of an instance whose size is a parameter
     - medium
     - the drawn leaves' flat extractions with numeric sizes replace them in every
       whole-macro run
     - the README's time table: 9 s a burst run and 17 s a pattern run before the
       operating point, against about 50 s on the periphery's schematics on the
       same host
   * - R40
     - powered up with ``stby`` high, gndh is still far outside its window
       10 us after the ramp
     - medium
     - none in the circuit: the power-up rule requires ``stby`` low
     - the datasheet's power-up rule; ``gndh_powerup`` runs with ``stby`` low
   * - R41
     - the column periphery's implants enclosed its control gates' last
       diffusions by 0.065 um and the timer's its first inverter's by 0.12 um,
       against the 0.125 um of nsd.5a and psd.5a, which neither signoff's KLayout
       deck nor Magic checks
     - medium
     - the implants reach 0.125 um past the diffusions
     - ``tests/test_implants.py``: no short enclosure in any drawn leaf
