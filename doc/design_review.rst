gonbeat design review
=====================

Each fault that the reviews of the plan and of the first cut found, with the
case that showed it, its severity, the fix or the reason for none, and the
test or run that covers it. Rows and benches are those of
signoff/gonbeat.toml; a row on signoff/pending is open, with its reason
there. Figures are in the README's table of results, from the CI run named
there.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - fault
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - f_REF spreads several times over corners, and an R1/R2 trim moves the
       beat by a share of f_REF: too little range at ss_cold, steps too large
       at ff_hot
     - serious
     - the replica's bleed leg sets the beat centre by Gb / (16 C) at every
       corner; the mains' trim covers the rest
     - rows beat0_p, beat0_n at every corner (converter)
   * - DR2
     - K rises at ff_hot and a count error of 2 lets beat0 end near 1.5 MHz
     - serious
     - centre 2.0 MHz, residual +/-0.3 MHz with the count error, swing
       budgeted over corners
     - rows beat_low, beat_high (10 samples a corner), beat0_p, beat0_n
   * - DR3
     - the twisted ring is even for the common mode and can hold
       A(i) = B(i); a dead replica makes cal_ctrl raise DONE on a dead
       converter
     - serious
     - feedforward resistors and cross latch sized so that the latched
       state is unstable at every corner; ERR from each half's count
     - rows start_ic, start_ramp (vco_start, every corner); ctrl_rtl cases
       with fd held at 0 and with a dead ring in the model; own row cal_err
   * - DR4
     - a bench search from exact frequencies is not the controller's
       rounded count, and can land a step away
     - moderate
     - benches/trim.py forms the controller's count, takes the controller's
       threshold from rtl/cal_ctrl.sv and follows both branches within 2
       counts
     - own row fdc_margin; beat_low, beat_high over reachable codes
   * - DR5
     - the input switch's Ron in series with R1 adds INL that a bench from
       ideal sources never sees
     - moderate
     - vco_inl drives the ring through in_short, CAL low, gates at the
       corner's rail
     - row inl; own row inl_lowrail (ss_cold, 1.08 V rail)
   * - DR6
     - phase noise budgeted at tt and without the tune network
     - serious
     - ring_noise at every corner with the latch and the tune network
     - own row snr_pn (ring_noise's measurement in the model bench) and
       row sndr (model) at every corner
   * - DR7
     - small ring devices put a half 0.25 MHz off, beat_low fails
     - serious
     - ring devices of at least 2.5 um2, rppd 2.2 um wide, separate
       instances
     - beat_mc's untrimmed pair_offset_mhz; rows beat_low, beat_high
   * - DR8
     - the converter bench far over CI's time
     - serious
     - see R1 and P3
     - README table of bench run times
   * - DR9
     - the 0.1 % INL row is 20 to 50 ppm of f_VCO; period errors of the
       transient are of that size
     - moderate
     - one ring, nine points in one run, 0.2 ns steps, the period fitted
       through every crossing
     - own row repeat (vco_inl) at every corner
   * - DR10
     - a single-edge mixer can put two edges in one clock when f_REF is low
     - moderate
     - the exact FDC edge rule with f_REF >= 13 MHz at ss_cold
     - own row fdc_margin (beat_mc); counts_rise at ss_cold

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - a fast die calibrated at 0.70 V and 0 C runs at 0.80 V and 70 C with
       its code held
     - moderate
     - beat window sized for the drift
     - own rows drift_beat_low, drift_beat_high (beat_mc at ff_hot)
   * - 2
     - no corner runs the switches at slow process with a low 1.2 V rail
     - moderate
     - pass switch sized for the 1.08 V rail
     - own row inl_lowrail (vco_inl at ss_cold); the converter at that rail
       is the make target converter-lowrail, run outside CI (all its rows
       met in the session run, design notes)
   * - 3
     - a threshold set without the step left the beat up to a whole step
       off centre
     - moderate
     - threshold from the measured step, so that the final error is centred
     - ctrl_rtl (2.0 +/- 0.3 MHz in every judged case)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - fault
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - one converter corner cost about 6 CPU-hours, so only tt ran
     - serious
     - wire loads on the FDCs' sub-fF nets and a 0.25 ns step cap end the
       Newton failures; one calibration deck a corner and the DC steps side
       by side at its code
     - converter rows at every corner in CI; README run-time table
   * - R2
     - a ring stuck at ff_hot; with one half dead cal_ctrl raised DONE and
       no ERR
     - serious
     - stronger feedforward and latch; ERR from each half's count and from
       the halves' difference
     - rows start_ic, start_ramp at every corner; ctrl_rtl cases (gonbeat_dig
       around the real-number model) dead half, aliased half, late ring
   * - R3
     - the noise estimate read one point and misjudged the in-band flicker
       by some 15 dB
     - serious
     - ring_noise by each device's quasi-static sensitivity and .noise
       spectrum, every one of the 48 ring devices by its own slope, on the
       extracted vco; ring PMOS gate area doubled
     - own row snr_pn at every corner
   * - R4
     - trim unit 2.6x too small
     - serious
     - segment lengths for the measured rppd; threshold from the measured
       step; real step laws in ctrl_rtl
     - beat0_p, beat0_n at every corner; ctrl_rtl
   * - R5
     - sampler margins measured only by hand
     - moderate
     - resolution benches in CI; the StrongARM's balance lifted out of weak
       inversion by always-on loads
     - own rows mixer_margin, fdc_res_margin at every corner, with mismatch
   * - R6
     - the INL run's repeated point moved 7.75 ppm at ff_hot
     - moderate
     - period fitted through every crossing, not its two end crossings
     - own row repeat at every corner
   * - R7
     - benches drove the core from ideal sources
     - moderate
     - 1 kohm sources with 10 ns edges, the clock and the controller's
       outputs through 1.2 V drivers in transistors (benches/drivers.sp)
     - converter, beat_mc, vco_inl
   * - R8
     - no wire loads
     - moderate
     - estimated loads on every net of the blocks that are not drawn (design
       notes, table); the vco drawn, its benches on its extraction
     - every bench; signoff/vco.toml (DRC, LVS, extraction)
   * - R9
     - review table in the wrong place, documents naming plan items, files
       opening with summaries
     - moderate
     - this table; the documents rewritten
     - reading

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - fault
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - chopping the inputs leaves an unshaped quantization error at every
       swap (about 33 dB SQNR at 64 clocks a phase)
     - serious
     - no chopping
     - not applicable: not built
   * - P2
     - the noise budget had no lever that closes it
     - serious
     - ring PMOS gate area (doubled); K raised 15 % through R1, as far as
       the drift row allows; a lower f0 with a double-edge mixer left as
       the reserve
     - own row snr_pn; row sndr (model) at every corner
   * - P3
     - the calibration deck is serial and at least 11 us: about 69
       CPU-minutes at tt
     - serious
     - see R1; the calibration deck now ends ten cycles after DONE
     - README run-time table; CI's time

Review of the release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - fault
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - the first count window opened 0.3 us after reset while a ring may
       take 1 us to start: a ring that starts five to seven clocks into the
       MSB window ends the search up to 0.46 MHz off with no ERR
     - serious
     - the rings start only when the logic raises EN, and every search
       start waits WAKE clocks (the rings' start and three settle clocks)
     - the late-start case of ctrl_rtl, now an ordinary case; row
       cal_cycles, counted from reset with the rings stopped (converter)
   * - V2
     - RST_N reached the controller's flops unsynchronised: a release in
       their recovery window could split the trim bits and the counter
     - moderate
     - asynchronous assert, synchronous release through two flops in
       gonbeat_dig; SLEEP through two flops as well
     - row ctrl_reset; ctrl_rtl cases releasing RST_N and changing SLEEP
       at a clock edge; rows slack_slow, slack_fast
   * - V3
     - the flow takes FD as arriving 15 ns after the falling clock edge,
       and nothing measured that delay
     - moderate
     - measured on transistors from the 1.2 V CLK's falling edge at
       clk_buf to FD at lvl_up's output, loaded by a logic input
     - own row fd_launch (fdc_res, 5 samples a corner), run outside CI by
       make resolution and listed in signoff/pending with its figures
   * - V4
     - CI took 121.5 minutes on one machine: up to 25 ngspice runs on 8
       cores stretched the serial calibration decks, and both planted
       circuit faults reran the model bench at every corner
     - serious
     - both circuit faults caught by a row on the ring's K in the vco's
       own configuration (vco_k, a one-deck bench); the
       calibration deck ends a clock after the search's last decision and
       keeps the normal priority while every other command bench's runs
       yield (nice); beat0 and power from the 0 mV step; the
       configurations run side by side; the resolution benches (some 90
       CPU-minutes on CI's machine) run outside CI by make resolution
     - README run-time table from the final CI run; CI's time
   * - V5
     - two hand-run block decks ran in no target and recorded nothing
     - minor
     - removed; mixer_res and fdc_res carry their rows
     - the Makefile
   * - V6
     - only the vco is drawn
     - serious
     - not built yet: the remaining leaves and the assembled core
     - signoff/pending
   * - V7
     - the SNDR's band and the output's 1/f noise are not stated
     - moderate
     - not done yet: the datasheet's noise table
     - signoff/pending
   * - V8
     - three rings on one rail, and no bench gives it an impedance
     - moderate
     - not built yet: core_beat on the assembled core
     - signoff/pending

Review of the plan after the release
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - fault
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - the clock buffer had no EN input; stopped high, the StrongARMs'
       always-on loads draw some 1.3 uA
     - serious
     - clk_buf is NAND2(CLK, EN) and an inverter: the 0.75 V clock stops
       low with every StrongARM in precharge
     - own rows sleep_vdd, sleep_vdd_hot (sleep)
   * - Q2
     - wake raised DONE without looking at the rings, which leak into the
       common-mode state while asleep
     - serious
     - after WAKE clocks one 16-clock count judged by the search's tests:
       ERR on failure, a new search when more than a step off the
       threshold, else DONE with the code kept
     - ctrl_rtl cases (dead half after wake, woken die off centre); own
       rows start_sleep (vco_wake, 5 samples a corner) and wake (sleep)
   * - Q3
     - a search restarted by a wake waited only three clocks
     - serious
     - every search start waits WAKE clocks
     - as V1
   * - Q4
     - the added benches would take CI to about 80 minutes
     - serious
     - fd_launch in fdc_res's runs; sleep and wake in one deck a corner;
       the start from sleep with mismatch on one vco; the faults off the
       model bench
     - README run-time table; CI's time
   * - Q5
     - LVS of the assembled core could not match its ideal wire
       capacitors
     - moderate
     - not built yet
     - signoff/pending
   * - Q6
     - the R2 sleep switch does not fit the vco's switch row
     - moderate
     - a row of its own in the vco cell
     - signoff/vco.toml (DRC, LVS, area)
