.. ============================================================================
.. datasheet.rst                 Datasheet of the boosted wordline generator
.. ============================================================================

lilvpp datasheet
================

1 Description
-------------

lilvpp generates the boosted write wordline of a low-voltage ternary CAM row on IHP SG13G2. It raises VPP to a regulated 1.20 V from a 0.9 to 1.1 V rail, so that a cell whose wordline would sit at VDD is written with margin at the slow corner.

The pump is a single gate-boosted stage of two branches. Each branch holds a 5 pF cap_cmim flying capacitor between an sg13_hv NMOS input switch from VDD and an sg13_hv NMOS output switch to the 200 pF reservoir. Branch A fires in the high half of CLK and branch B in the low half, so the pump delivers on both halves of the 50 MHz clock. Both switch gates are boosted through their own capacitors. The output-switch gate is kicked with the amplitude of VPP by drivers supplied from VPP, and the input-switch gate with twice VDD by a bootstrapped driver supplied from VDD. Every gate rests at the lower of the two nodes that its switch joins and is reset before the plate under it moves, so no switch conducts backwards.

A rhigh divider (vpp_div) and a clocked StrongARM comparator (cmp_sa) compare VPP with the 0.6 V reference before every event. While VPP is above the 1.18 V trip the next event is skipped whole. A NOR-based four-phase generator (clk4ph) derives the plate, kick and reset phases of both branches from CLK and gates each branch by its own decision. A cross-coupled level shifter and a PMOS driver put VPP on the selected wordline. With EN low a PMOS clamp ties VPP to VDD, and with EN high a VPP-low detector holds the clamp on until VPP is near VDD, so the generator reaches the band from any VPP between 0 V and VDD. A small synthesised block (vpp_ctrl) reports READY and FAULT from the comparator's decisions. The UP path to vpp_ctrl is not in the delivered netlist (section 3).

2 Block diagram
---------------

The blocks and their main signals are shown below.

::

    CLK ──► clk4ph ──plate, kick and reset phases─► pump_drv ──► pump_core ──┬──► VPP ──┬──► lvl_shift ─► wl_drv ─► WL
    EN ───►   ▲                                                  ▲ clamp     │   vpp_res │      ▲ WLSEL
              │ UP, CMPCK                                        └─ ENH      ▼           │
              └──────────── cmp_sa ◄──── VFB ◄──── vpp_div ◄─────────────────┘           └──► other rows' drivers
    VREF (0.6 V) ──────────────┘ │
                                 └─ UP ─► vpp_ctrl ─► READY, FAULT
    RST_N ─────────────────────────────► vpp_ctrl

The UP path to vpp_ctrl is not in the delivered netlist (section 3).

The pump (pump_drv and pump_core) is drawn as one cell, pump, and is DRC and LVS clean. Its layout is shown below, with branch A on the left and branch B mirrored on the right.

.. figure:: figures/pump_layout.png

   The drawn pump, by ``make picture`` (layout/pump.py).

3 Ports
-------

The ports of the generator are listed in the following table. READY, FAULT and RST_N are ports of vpp_ctrl, which the lilvpp subcircuit does not contain. UP is not a port of lilvpp, so vpp_ctrl is not connected to the delivered generator.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 0.9 to 1.1 V, 0 V
     - CAM rail and ground
   * - CLK
     - input
     - VDD
     - 50 MHz clock. Branch A fires in its high half and branch B in its low half.
   * - EN
     - input
     - VDD
     - Generator enable. Low ties VPP to VDD through the clamp.
   * - VREF
     - input
     - 0.6 V
     - Comparator reference, 4.5 pF of cap_cmim inside cmp_sa
   * - WLSEL
     - input
     - VDD
     - Row select from the decoder
   * - WL
     - output
     - VPP
     - Write wordline of the row
   * - VPP
     - output
     - 1.14 to 1.26 V
     - Boosted rail for the other rows' wordline drivers
   * - RST_N
     - input
     - VDD
     - Reset of vpp_ctrl, active low, asserted at once and released on a CLK edge
   * - READY
     - output
     - VDD
     - VPP is regulated: a skipped event has been seen since EN rose (section 8)
   * - FAULT
     - output
     - VDD
     - No event was skipped for 1024 CLK periods while enabled (section 8)

4 Operating conditions
----------------------

The generator is specified and simulated under the conditions in the following table. The benches feed CLK, EN and VREF through 1 kohm, and CLK has 50 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Range
     - Note
   * - Supply VDD
     - 0.9 to 1.1 V
     - 0.9 V at the slow and sf corners, 1.0 V at tt, 1.1 V at fast and fs
   * - Temperature
     - -40 to 85 C
     - -40 C at slow and sf, 27 C at tt, 85 C at fast and fs
   * - Clock
     - 50 MHz
     - 20 ns period, both halves used
   * - VREF
     - 0.6 V
     - through the bench's 1 kohm source impedance
   * - Load from VPP
     - 0 to 50 uA
     - plus one critical row of 16 TCAM cells, with the other 63 rows as bitline and search-line loads
   * - EN after VDD settled
     - at least 0.4 us
     - for the wake time of section 5. An earlier EN is safe, and the start-up time then applies.

The five corners pair process, supply and temperature as follows: tt (tt, 1.0 V, 27 C), slow (ss, 0.9 V, -40 C, resistors and capacitors wcs), fast (ff, 1.1 V, 85 C, bcs), sf (sf, 0.9 V, -40 C) and fs (fs, 1.1 V, 85 C). The other crossings of these ranges are covered in *Corner crossings*.

5 Electrical characteristics
----------------------------

5.1 Runs
   Every figure below names one of the runs in the following table. In each run that holds the pump, the pump is its extracted netlist and every other block is its schematic, which signoff's own report calls schematic.

   Run F gave every figure of run A again, to the last digit that signoff prints, on the same cells and decks, except those of the idle bench, which now runs 9.4 us to hold two whole refresh cycles, and of the timing bench, which is back at reltol 1e-4 and gave run B's figures. Where a table names run A, run F holds the same figure.

   .. list-table::
      :header-rows: 1
      :widths: 6 64 30

      * - Run
        - Command
        - Netlist
      * - A
        - ``.ci/run`` on a clean clone of commit 3731ddb
        - extracted pump, and the pump's schematic in the stress bench
      * - B
        - ``.ci/run`` on a clean clone of commit 461f6fc, timing bench at reltol 1e-4
        - extracted pump
      * - C
        - ``signoff sim signoff/lilvpp.toml trip --corner slow --samples 200 -j 2`` on the working tree of commit 1f56885, whose cells and trip deck are those of 3731ddb
        - schematic
      * - D
        - ``signoff sim signoff/lilvpp.toml wmargin --corner sf --samples 50 -j 1`` on the same working tree
        - schematic
      * - E
        - ``python3 -m lilvpp.records load`` and ``steps`` on the model of section 7
        - model
      * - F
        - ``.ci/run`` on a clean clone of commit bc9f77a
        - extracted pump, the pump's schematic in the stress bench, the model and the logic

5.2 Specification rows
   The rows of the specification are listed in the following table with their limits and their figures at each corner. Margin is the distance from the worst figure to the limit, negative where the row is missed. The rows of the model, vpp_ctrl and its flow come from run F.

   .. list-table::
      :header-rows: 1
      :widths: 13 11 9 9 9 9 9 9 10 6 6

      * - Row
        - Limit
        - tt
        - slow
        - fast
        - sf
        - fs
        - Margin
        - Source
        - Run
        - Status
      * - vpp_low
        - at least 1.14 V
        - 1.1400
        - 1.1402
        - 1.1401
        - 1.1401
        - 1.1404
        - 0.0 mV, band entry
        - extracted pump
        - A
        - met
      * - vpp_high
        - at most 1.26 V
        - 1.2360
        - 1.2270
        - 1.2430
        - 1.2232
        - 1.2464
        - 13.6 mV
        - extracted pump
        - A
        - met
      * - function_tt
        - 0 errors at tt
        - 0
        -
        -
        -
        -
        - 0
        - extracted pump
        - A
        - met
      * - function
        - 0 errors
        - 0
        - 0
        - 0
        - 0
        - 0
        - 0
        - extracted pump
        - A
        - met
      * - wake
        - at most 3.0 us
        - 0.1502
        - 0.4223
        - 0.0565
        - 0.3411
        - 0.0471
        - 2.58 us
        - extracted pump
        - A
        - met
      * - startup
        - at most 3.0 us
        - 0.2389
        - 0.6708
        - 0.0776
        - 0.4314
        - 0.1283
        - 2.33 us
        - extracted pump
        - A
        - met
      * - open_loop
        - at least 1.40 V at 50 uA
        -
        - 1.4274
        -
        -
        -
        - 27.4 mV
        - extracted pump
        - A
        - met
      * - trip_spread
        - mean and 3 sigma within 1.155 to 1.205 V
        -
        - 1.1645 to 1.1928
        -
        -
        -
        - 9.5 mV
        - schematic
        - A
        - met
      * - write_margin
        - sigma over mean at most 0.2
        -
        - 0.0367
        -
        -
        -
        - 0.163
        - schematic
        - A
        - met
      * - write_margin_sign
        - mean at least 0 V
        -
        - 0.400
        -
        -
        -
        - 0.400 V
        - schematic
        - A
        - met
      * - idle_current
        - at most 35 uA at tt
        - 34.51
        -
        -
        -
        -
        - 0.49 uA
        - extracted pump
        - F
        - met
      * - efficiency (stretch)
        - at least 50 % at 50 uA, tt
        - 29.27
        -
        -
        -
        -
        - -20.7 %
        - extracted pump
        - A
        - unmet
      * - model_wake
        - error at most 15 % at tt
        - 1.529
        -
        -
        -
        -
        - 13.5 %
        - model and extracted pump
        - F
        - met
      * - ctrl_bench
        - 0 failed checks
        - 0
        -
        -
        -
        -
        - 0
        - logic and model
        - F
        - met
      * - ctrl_reset
        - 0 unknown outputs after reset
        - 0
        -
        -
        -
        -
        - 0
        - logic
        - F
        - met
      * - flow_setup
        - worst setup slack at least 0 ns
        - 7.6439
        -
        -
        -
        -
        - 7.64 ns
        - routed logic
        - F
        - met
      * - flow_hold
        - worst hold slack at least 0 ns
        - 0.1058
        -
        -
        -
        -
        - 0.106 ns
        - routed logic
        - F
        - met
      * - flow_route
        - 0 route violations
        - 0
        -
        -
        -
        -
        - 0
        - routed logic
        - F
        - met

   The row vpp_low is the band-entry level itself. From the first skipped event to the end of the system bench the lowest VPP is 1.1974 V at tt and 1.1861 V (fast) to 1.2018 V (slow), 46 mV above the limit (run A). The trip row's 50 samples give a mean of 1.17866 V and a sigma of 4.70 mV. On 200 samples at slow (run C) every sample finished, and the mean is 1.17930 V with a sigma of 4.55 mV, so mean and 3 sigma lie within 1.1656 to 1.1930 V, 10.6 mV inside the row. The efficiency is averaged over 13 events in 0.63 us, over which the VDD current drifts by -22.7 uA/us, and the idle current over two whole refresh cycles of 1.74 us each, with a drift of -0.0045 uA/us from the first to the second (run F). The model's wake error is 1.824 % at slow and 2.548 % at fast (``signoff sim signoff/lilvpp.toml model --corner slow,fast`` on commit bc9f77a). The flow's slacks are 7.6439 ns (setup) and 0.3275 ns (hold) at slow and 7.8546 ns and 0.1058 ns at fast, with a 5 % derate, and the reset test on the routed netlist with the kit's cell models found no unknown output (run F). The open-loop figure is the level that the last three window averages tend to, with a drift of -3.3 mV/us, and the drawn pump's own configuration gives the same 1.4274 V (run A).

5.3 Device and recovery rows
   The project's own rows guard device ratings, junctions, recovery and the event sequence. They are listed in the following table and are judged at every corner like the specification's rows.

   .. list-table::
      :header-rows: 1
      :widths: 13 11 9 9 9 9 9 9 10 6 6

      * - Row
        - Limit
        - tt
        - slow
        - fast
        - sf
        - fs
        - Margin
        - Source
        - Run
        - Status
      * - lv_vgs
        - at most 1.5 V
        - 1.3315
        - 1.3634
        - 1.3101
        - 1.3402
        - 1.3367
        - 137 mV
        - pump schematic
        - A
        - met
      * - lv_vgd
        - at most 1.5 V
        - 1.3532
        - 1.3648
        - 1.4414
        - 1.3409
        - 1.4158
        - 59 mV
        - pump schematic
        - A
        - met
      * - lv_vds
        - at most 1.5 V
        - 1.3465
        - 1.3634
        - 1.4442
        - 1.3402
        - 1.4187
        - 56 mV
        - pump schematic
        - A
        - met
      * - hv_vgs
        - at most 3.3 V
        - 2.6403
        - 2.5873
        - 2.7964
        - 2.5246
        - 2.8670
        - 433 mV
        - pump schematic
        - A
        - met
      * - hv_vgd
        - at most 3.3 V
        - 2.6389
        - 2.5811
        - 2.7916
        - 2.5103
        - 2.8649
        - 435 mV
        - pump schematic
        - A
        - met
      * - hv_vds
        - at most 3.3 V
        - 2.6512
        - 2.5816
        - 2.8082
        - 2.5108
        - 2.8772
        - 423 mV
        - pump schematic
        - A
        - met
      * - hv_length
        - 0 short sg13_hv devices
        - 0
        - 0
        - 0
        - 0
        - 0
        - 0
        - pump schematic
        - A
        - met
      * - junction
        - forward bias at most 0.3 V
        - 0.9607
        - 1.2260
        - 1.0290
        - 0.9786
        - 1.1939
        - -926 mV
        - pump schematic
        - A
        - unmet
      * - recover_clock
        - at most 3.0 us
        - 0.1985
        - 0.4315
        - 0.0863
        - 0.3613
        - 0.0886
        - 2.57 us
        - extracted pump
        - A
        - met
      * - recover_load
        - at most 3.0 us
        - 0.1400
        - 0.4317
        - 0.0766
        - 0.3184
        - 0.0790
        - 2.57 us
        - extracted pump
        - A
        - met
      * - timing_gap
        - at least 0.5 ns
        - -1.4072
        - -5.3150
        - -0.7252
        - -2.7882
        - -1.0890
        - -5.82 ns
        - extracted pump
        - F
        - unmet
      * - timing_output_gap
        - at least 0.5 ns
        - 0.7533
        - 1.0743
        - 0.5133
        - 0.7752
        - 0.5967
        - 13 ps
        - extracted pump
        - F
        - met
      * - timing_window
        - at least 4.0 ns
        - 6.3013
        - 4.0332
        - 7.3533
        - 5.5027
        - 6.6952
        - 33 ps
        - extracted pump
        - F
        - met

   Run A ran the timing bench at reltol 1e-3, which put the window at slow at 3.9445 ns, and the bench is back at the sign-off options' reltol of 1e-4 (*Design failures*, section 4.16). The window at slow is met by 33 ps on the extracted pump, and the pump's schematic gives 3.94 ns there.

   The smallest gap of all is the input-gate reset, which comes on after the plate has risen while the input switch is already off. The junction figure is the drain of the output-gate reset PMOS XMRO, forward into its n-well on the output gate at each plate rise. Both stay open (section 10).

5.4 Pump figures
   The wake bench also prints the pump's own figures, which are listed in the following table (run A, extracted pump).

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Figure
        - tt
        - range over the five corners
      * - Net current out of the pump at VPP = VDD
        - 156 uA
        - 51 uA (slow) to 293 uA (fs)
      * - Output-gate peak
        - 2.55 V
        - 2.48 to 2.66 V
      * - Input-gate peak
        - 2.55 V
        - 2.33 to 2.78 V
      * - VPP under VDD when EN rises, 0.6 us after VDD starts
        - 8.8 mV
        - 6.5 mV (fast) to 14.1 mV (slow)
      * - VDD settled to VPP within 30 mV of VDD, EN low
        - 0.174 us
        - 0.092 us (fast) to 0.361 us (slow)

6 Main curves
-------------

6.1 Wake
   VPP from the rise of EN, with VPP starting at the clamp's level near VDD and 50 uA on VPP, is shown below at tt, slow and fast. Each step is one event. Once VPP is above the trip the loop skips events, and VPP falls with the load between the events that refresh it.

   .. figure:: figures/wake_corners.png

      Wake bench in run A (``.ci/run`` on a clean clone of commit 3731ddb), extracted pump, drawn by ``python3 -m lilvpp.datasheet wake``.

6.2 Load
   VPP in regulation and its ripple against the load current are shown below, from the model records of section 7.

   .. figure:: figures/model_load.png

      Run E, model with the parameters named in section 7, drawn by ``python3 -m lilvpp.datasheet load``.

6.3 Trip spread
   The trip referred to VPP over 200 mismatch samples at slow is shown below, with the mean, the 3-sigma limits and the row's 1.155 to 1.205 V. All 200 samples finished, with trips from 1.1682 to 1.1902 V and decision times of 4.23 to 8.81 ns. Referred to the comparator input by the divider ratio 0.6/1.18, the sigma of 4.55 mV is 2.3 mV. The run took 8248 s of ngspice CPU time.

   .. figure:: figures/trip200.png

      Run C, schematic, drawn by ``python3 -m lilvpp.datasheet trip``.

6.4 Write margin against wordline voltage
   The write margin of the TCAM cell is the wordline voltage less the lowest wordline that flips the cell. The wmargin bench takes it at a wordline of 1.14 V, so each sample gives its flip voltage as 1.14 V less its margin, and the margin at any other wordline follows. The mean and the mean less 3 sigma are shown below at slow and sf, both at 0.9 V and -40 C.

   The margins at three wordline levels are listed in the following table. At a wordline of VDD the cell still writes on average, but the boost to 1.20 V raises the mean margin about threefold and the mean over sigma from 8.4 to 28.7 at sf. Every sample of both runs finished.

   .. list-table::
      :header-rows: 1
      :widths: 25 25 25 25

      * - Wordline
        - slow, mean (mean - 3 sigma)
        - sf, mean (mean - 3 sigma)
        - Mean over sigma, slow and sf
      * - 0.90 V (VDD)
        - 0.160 V (0.116 V)
        - 0.125 V (0.080 V)
        - 10.9 and 8.4
      * - 1.14 V (band floor)
        - 0.400 V (0.356 V)
        - 0.365 V (0.320 V)
        - 27.2 and 24.7
      * - 1.20 V (regulated)
        - 0.460 V (0.416 V)
        - 0.425 V (0.380 V)
        - 31.3 and 28.7

   The flip voltage is 0.740 V with a sigma of 14.7 mV at slow (run A) and 0.775 V with 14.8 mV at sf (run D). Run D meets the write-margin rows at sf as well, with a sigma over mean of 0.0405.

   .. figure:: figures/wmargin_curve.png

      Runs A (slow) and D (sf), schematic, 50 samples each, drawn by ``python3 -m lilvpp.datasheet wmargin``.

6.5 Efficiency
   The efficiency of the model against load is shown below, with the transistor figure at 50 uA.

   .. figure:: figures/model_efficiency.png

      Run E for the curve, and the efficiency bench of run A at tt (extracted pump) for the marked point, drawn by ``python3 -m lilvpp.datasheet efficiency``.

7 Long records
--------------

Records of a millisecond and more are run on the real-number SystemVerilog model (``model/lilvpp_model.sv``) in Icarus, because the whole circuit on transistors took about 1400 s of CPU time a corner for its 1.2 us in run A. Each record is one command, and its testbench in ``benches/records/`` sets the load through the model's ``i_load`` and reads ``vpp``, ``q_supply``, ``fired`` and ``skipped`` every nanosecond. The model updates ``vpp`` at each comparator clock and each event, so the lowest value read lies a few nanoseconds of droop above the value just before an event.

7.1 Parameters
   The records ran on the model files of the working tree of commit 1f56885, committed unchanged in commit a31c0e2, whose SHA-256 over ``model/*.sv`` begins 4e17ee5901b7 (each record prints it). Three parameter sets were used. At tt the model's defaults, which are the fit of the model bench (``signoff sim`` of the model bench at tt on the same tree, block runs on the extracted pump). Its model wake was 0.1479 us against the transistors' 0.1502 us, an error of 1.5 %. At slow and fast the ``model_params.txt`` that the model bench wrote at that corner on the same tree, passed with ``+params=``, with a VDD of 0.9 V and 1.1 V for the efficiency. The model bench gave a wake error of 1.8 % at slow (0.4146 us against 0.4223 us) and 2.5 % at fast (0.0551 us against 0.0565 us).

7.2 Load
   Each load was held from standby through EN and 100 us of settling, and VPP was then read over 200 us. The drift is the mean of the second half of that window less the mean of the first half. The figures at tt are listed in the following table (``python3 -m lilvpp.records load``).

   .. list-table::
      :header-rows: 1
      :widths: 8 10 10 10 9 9 10 10 10 7

      * - Load (uA)
        - Mean (V)
        - Lowest (V)
        - Highest (V)
        - Ripple (mV)
        - Drift (mV)
        - Events (M/s)
        - VDD current (uA)
        - Efficiency (%)
        - Band
      * - 0
        - 1.1941
        - 1.1814
        - 1.2069
        - 25.5
        - -0.003
        - 0.46
        - 35.9
        - 0.0
        - in
      * - 5
        - 1.1937
        - 1.1809
        - 1.2063
        - 25.4
        - -0.001
        - 2.41
        - 53.0
        - 11.3
        - in
      * - 10
        - 1.1932
        - 1.1804
        - 1.2058
        - 25.4
        - -0.001
        - 4.34
        - 69.9
        - 17.1
        - in
      * - 20
        - 1.1923
        - 1.1794
        - 1.2047
        - 25.3
        - +0.008
        - 8.21
        - 103.8
        - 23.0
        - in
      * - 30
        - 1.1913
        - 1.1785
        - 1.2035
        - 25.1
        - -0.001
        - 12.08
        - 137.9
        - 25.9
        - in
      * - 40
        - 1.1903
        - 1.1774
        - 1.2025
        - 25.1
        - -0.003
        - 15.94
        - 171.9
        - 27.7
        - in
      * - 50
        - 1.1893
        - 1.1765
        - 1.2013
        - 24.8
        - +0.000
        - 19.78
        - 205.8
        - 28.9
        - in
   

   The same record with the slow parameters is listed in the following table (``python3 -m lilvpp.records load --params FILE --vdd 0.9``).

   .. list-table::
      :header-rows: 1
      :widths: 8 10 10 10 9 9 10 10 10 7

      * - Load (uA)
        - Mean (V)
        - Lowest (V)
        - Highest (V)
        - Ripple (mV)
        - Drift (mV)
        - Events (M/s)
        - VDD current (uA)
        - Efficiency (%)
        - Band
      * - 0
        - 1.1885
        - 1.1819
        - 1.1951
        - 13.2
        - -0.003
        - 2.00
        - 46.8
        - 0.0
        - in
      * - 5
        - 1.1879
        - 1.1814
        - 1.1945
        - 13.1
        - +0.003
        - 5.37
        - 66.9
        - 9.9
        - in
      * - 10
        - 1.1874
        - 1.1810
        - 1.1939
        - 12.9
        - +0.004
        - 8.73
        - 87.0
        - 15.2
        - in
      * - 20
        - 1.1863
        - 1.1801
        - 1.1927
        - 12.6
        - +0.001
        - 15.44
        - 127.2
        - 20.7
        - in
      * - 30
        - 1.1853
        - 1.1792
        - 1.1915
        - 12.3
        - -0.000
        - 22.12
        - 167.2
        - 23.6
        - in
      * - 40
        - 1.1840
        - 1.1783
        - 1.1902
        - 12.0
        - +0.001
        - 28.75
        - 207.2
        - 25.4
        - in
      * - 50
        - 1.1833
        - 1.1777
        - 1.1914
        - 13.7
        - -0.000
        - 35.38
        - 247.1
        - 26.6
        - in
   

   The same record with the fast parameters, at a VDD of 1.1 V, is listed in the following table.

   .. list-table::
      :header-rows: 1
      :widths: 8 10 10 10 9 9 10 10 10 7

      * - Load (uA)
        - Mean (V)
        - Lowest (V)
        - Highest (V)
        - Ripple (mV)
        - Drift (mV)
        - Events (M/s)
        - VDD current (uA)
        - Efficiency (%)
        - Band
      * - 0
        - 1.1979
        - 1.1796
        - 1.2163
        - 36.6
        - -0.030
        - 0.58
        - 44.2
        - 0.0
        - in
      * - 5
        - 1.1974
        - 1.1791
        - 1.2157
        - 36.6
        - -0.000
        - 2.08
        - 60.1
        - 9.1
        - in
      * - 10
        - 1.1966
        - 1.1786
        - 1.2146
        - 36.0
        - +0.018
        - 3.57
        - 76.0
        - 14.3
        - in
      * - 20
        - 1.1959
        - 1.1774
        - 1.2139
        - 36.5
        - -0.015
        - 6.56
        - 107.9
        - 20.2
        - in
      * - 30
        - 1.1947
        - 1.1770
        - 1.2118
        - 34.7
        - -0.003
        - 9.52
        - 139.5
        - 23.4
        - in
      * - 40
        - 1.1945
        - 1.1771
        - 1.2111
        - 34.0
        - +0.000
        - 12.50
        - 171.3
        - 25.4
        - in
      * - 50
        - 1.1924
        - 1.1741
        - 1.2102
        - 36.1
        - -0.001
        - 15.44
        - 202.9
        - 26.7
        - in
   

   VPP stays inside 1.14 to 1.26 V at every load with all three parameter sets. The ripple of about 25 mV at tt is one refresh, two events of about 12.6 mV each, 10 ns apart, one of each branch. The decision for an event is taken from VPP before the event ahead of it has landed, so both fire. The transistors do this at 50 uA, where VPP spans 1.1800 to 1.2091 V in the efficiency bench of run A, but at no load they fire one event a refresh, 12.8 mV, as the comparator then resolves slowly enough to see the event in progress (idle bench at tt, run F). The model decides on VPP at the comparator clock whatever the overdrive, so its ripple at light load is about twice the transistors'. At 50 uA the model's efficiency at tt is 28.9 %, against 29.27 % on transistors (efficiency bench, run A).

7.3 Refresh at no load
   With no load the model fires 0.46 million events a second at tt, a refresh of two events every 4.35 us, and draws 35.9 uA from VDD. On transistors one event refreshes VPP every 1.74 us and the current is 34.51 uA (idle bench, run F), so the model's droop at no load is slower than the circuit's, while its supply current, mostly bias and the VDD charge of the skipped slots, is close. At slow it fires 2.00 million events a second, as each skipped slot takes 21.5 fC from VPP in that fit (``q_vpp_skip``), and draws 46.8 uA. At fast it fires 0.58 million a second and draws 44.2 uA.

7.4 Load steps
   The load was stepped between 50 uA and 0 every 100 us for 1 ms after EN, starting at 50 uA. The figures are listed in the following table (``python3 -m lilvpp.records steps``). The lowest VPP after band entry is the entry level itself, so the lowest and highest VPP from the first skipped event to the end are given as well.

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure
        - tt, defaults
        - slow, ``+params=``
        - fast, ``+params=``
      * - EN to band entry
        - 0.1472 us
        - 0.4152 us
        - 0.0555 us
      * - EN to the first skipped event
        - 0.2075 us
        - 0.5255 us
        - 0.0965 us
      * - Lowest and highest VPP after band entry
        - 1.14255 to 1.20689 V
        - 1.14125 to 1.19510 V
        - 1.15593 to 1.21631 V
      * - Lowest and highest VPP from the first skip
        - 1.17647 to 1.20689 V
        - 1.17737 to 1.19510 V
        - 1.17410 to 1.21631 V
      * - Inside 1.14 to 1.26 V after entry
        - yes
        - yes
        - yes

   The whole circuit on transistors regulates higher, 1.1974 to 1.2360 V at tt from its first skipped event (system bench, run A), partly because its divider is still settling after power-up in that bench.

8 READY and FAULT
-----------------

vpp_ctrl samples UP once per CLK period at the rising edge, through a two-flop synchroniser. At that edge the comparator's latch holds the decision for branch A, so a low UP there is a skipped event of branch A. EN passes through a synchroniser of its own. The timing of both outputs is given in the following table, in rising CLK edges.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Output
     - Timing
   * - READY rises
     - at the first skipped event seen after EN rises, at the third rising edge after UP falls for the skipped slot (two to three CLK periods of synchroniser delay). Skips count only once EN has been seen high for two periods, so that a decision left in the comparator's latch from before EN rose is not taken, and READY never rises before the fifth rising edge after EN rises.
   * - READY falls
     - two to three CLK periods after EN falls, or at the edge that sets FAULT
   * - FAULT sets
     - after 1024 consecutive CLK periods without a skipped event while enabled, 20.48 us at 50 MHz, about seven times the 3 us wake limit, so only an overload or a pump that has stopped reaches it
   * - FAULT clears
     - two to three CLK periods after EN falls, or at once when RST_N is low

While FAULT is set READY stays low, even if events are skipped again, until EN falls. RST_N clears both outputs at once, and its release takes effect at the second rising CLK edge after it rises. The count restarts at every skipped event. At 50 uA the model skips 80 % of the slots at tt (section 7), so FAULT is far from its count in regulation.

9 Changes from the original tripler
-----------------------------------

9.1 Architecture
   The pump starts from the four-clock voltage tripler of *A Boosted Wordline Voltage Generator for Low-Voltage Memories* (section 2.1): three stages of two NMOS pass transistors and two switched capacitors, every pass gate lifted by one VDD through its own capacitor, clocks of VDD amplitude, and no regulation. The changes made for a 1.20 V wordline from 0.9 V in SG13G2 are listed in the following table with their reasons.

   .. list-table::
      :header-rows: 1
      :widths: 30 70

      * - Change
        - Reason
      * - One stage, two branches, instead of three stages
        - 2VDD is 1.80 V at 0.9 V, which leaves room for 1.26 V and the losses of the budget. More stages would add loss, area and device voltage with no need.
      * - Regulation by a divider and a clocked comparator that gates the pump
        - VPP must stay within 1.14 to 1.26 V over corners and loads. Open loop the extracted pump reaches 1.63 V at tt and 1.83 V at fs and is still rising after 1.5 us (``signoff sim`` on commit c6c8b6b), above the rating of the sg13_lv devices on VPP.
      * - Whole-event gating, each branch by its own decision
        - A sequence cut part way leaves a gate boosted as its plate falls, so the switch returns charge from VPP. A branch that fired is refilled after its own event even when the other branch skips.
      * - Gate-reset steps in every event
        - Each gate rests at the lower of its two nodes and is reset before the plate under it moves, so that no switch conducts backwards. The original orders its clock edges to the same end, but a skipped event must leave every gate at rest.
      * - Output-gate reset PMOS from the flying node (R9)
        - Without it the output gate starts each event at VPP, not at the flying-node peak, so at wake from 0.9 V it had 0.75 V of drive against a 1.03 V threshold.
      * - Output-gate kick drivers supplied from VPP instead of VDD (R1)
        - A kick of VDD amplitude puts the gate near 2.6 V and leaves VPP near 1.35 to 1.41 V at 50 uA at slow. A kick of VPP amplitude reaches the flying-node peak plus 0.83 VPP, and because VPP is regulated it stays inside 3.3 V at fast.
      * - Input-gate kick of twice VDD from a bootstrapped driver on VDD (R12)
        - A gate resting at VDD and kicked by VPP reaches only 2VDD at wake, and the flying node was refilled 468 mV short at slow. The driver follows *New Four-Phase Generation Circuits for Low-Voltage Charge Pumps* (section 3).
      * - sg13_hv pass switches and boost devices at their rated lengths
        - Boosted gates swing near three times VDD, above the 1.5 V of sg13_lv.
      * - NOR-based four-phase generator with RC delay elements
        - Non-overlapping phases with gaps set at fast, whose delay varies about half as much over the corners as a starved inverter, so the transfer window at slow is kept (R16).
      * - 50 MHz on both clock halves into 200 pF
        - One event lifts VPP by about 14 mV at no load, and the droop at 50 uA is about 2.8 mV per half period.
      * - Standby clamp and VPP-low detector
        - With EN low VPP must sit at VDD, and the VPP-supplied drivers cannot start the pump below about 0.7 V, so the detector holds the clamp on until VPP is near VDD (R10, R14).

9.2 Changes forced by design failures
   Every failure met in simulation is recorded in *Design failures* with its cause. The change that each one forced is listed in the following table by its section there. Sections whose trials were all taken out say so.

   .. list-table::
      :header-rows: 1
      :widths: 8 46 46

      * - Section
        - Change
        - Reason
      * - 1.1
        - Search-line drivers as a NAND and a 3 um PMOS inverter, with a buffered SE
        - The mismatch read as a match at tt, as the matchline had not fallen by the sense edge.
      * - 1.2
        - Compare devices of 0.5 um, sense inverter tripping high, SENSE 2.5 ns after SE
        - The matchline fell too slowly with 0.3 um compare devices.
      * - 1.3
        - Four-stage WE and SE buffers, larger MATCH gate and SENSE inverter
        - MATCH had not settled when sampled at slow.
      * - 1.4
        - Deck generator checks its keys, measures use ``find ... when``
        - The first match key mismatched a column, and ngspice refused the measure syntax.
      * - 2.1
        - ``.nodeset`` on the comparator's SR latch
        - The symmetric latch started at mid-rail.
      * - 2.2
        - Buffer inverters between the StrongARM and its latch
        - Unequal loading gave 2 mV of hysteresis and moved the trip 4 mV high.
      * - 2.3
        - Latch nodes set by single devices with weak keepers
        - A NOR latch with series PMOS took 1.1 ns at slow.
      * - 2.4
        - Regenerative pair at L = 0.3 um, input pair at W/L = 20
        - Both outputs stalled near 0.5 V at slow.
      * - 2.5
        - ``.tran`` step of 5 ns in the trip deck
        - A 20 ps step forced 20 ps time steps and 185 s a sample.
      * - 2.6
        - ``chgtol`` of 0.1 fC in the trip decks
        - About one slow sample in a hundred stopped with a time step too small during a balanced decision.
      * - 2.7
        - Tail of 0.7 um by 1 um, regenerative NMOS 2 um by 0.3 um
        - A longer tail cut the offset but starved the latch (5.9 ns at slow).
      * - 2.8, 2.9
        - None kept
        - Longer regenerative devices raised the offset, and double-tail and self-timed comparators drew more current or decided wrongly.
      * - 3.1
        - VPP-side stages of sg13_lv
        - sg13_hv drivers on VPP near VDD took 3 to 5 ns an edge and VPP collapsed at tt and slow.
      * - 3.2
        - Delay tap of one starved and one restoring inverter
        - Each tap inverted the clock.
      * - 3.3
        - Taps at L = 0.5 um into 15 fF
        - Taps of 1.8 to 3.6 ns left no room for the output kick.
      * - 3.4
        - Three taps instead of five
        - Five taps left a refill kick of 1.5 ns at slow.
      * - 3.5
        - Bootstrapped PMOS reset of the input gate
        - An NMOS reset left the gate a threshold under VDD.
      * - 3.6
        - sg13_hv NMOS pull-down from the output gate to the flying node, plate fall of 0.7 ns
        - The output gate lagged the falling flying node and returned 3.7 % of the charge at tt.
      * - 3.7
        - ``rshunt=1e12`` in every run
        - Boosted gates and flying nodes have no DC path.
      * - 3.8
        - Delay element output inverter of 1.2 um by 0.6 um
        - The element was 50 % slower in the circuit than alone.
      * - 3.9
        - Non-overlapping pair fed from the gated clock directly
        - A delayed feed cut the refill kick at slow to about 2 ns.
      * - 3.10
        - Buffered 2VDD kick, pull-down driven three gates later
        - The input-gate kick fell in 4.7 ns at slow.
      * - 3.11
        - Gated clock from gates four times the minimum
        - 30 fF of fan-out gave 1 ns of lag at slow.
      * - 3.12
        - Output-gate reset PMOS back to 6 um
        - At 24 um its weak pull-up could not turn it off and the kick was lost.
      * - 3.13
        - Sign of the channel current from the flying node against VPP
        - The kit model gives the channel current as a magnitude.
      * - 3.14
        - Clamp of two 30 um devices in series
        - With 20 um devices VPP was still 39 mV under VDD 0.5 us after VDD settled at slow.
      * - 3.15
        - Plate fall put back
        - A slower plate fall cut a gap to 0.29 ns at fast.
      * - 3.16
        - VPP-low detector as a 3:1 pair on a 3 Mohm rhigh bias
        - The first detector tripped 57 to 119 mV under VDD and drew 2 uA.
      * - 3.17
        - Recover bench starts from a VDD ramp
        - Its operating point with VPP at 1.20 V did not converge at sf.
      * - 3.18
        - Four-times inverters in the 2VDD precharge chain
        - The extracted pump lost its input kick, and open loop fell to 0.585 V at slow.
      * - 3.19
        - Output kick stage drawn beside the core
        - Drawn wiring on the VPP-supplied nets is taken from VPP every event, and the extracted pump settled 110 mV under its schematic.
      * - 3.20
        - Output-gate pull-down gate on VPP, flying capacitors of 5 pF
        - About 0.15 pF was charged from VPP every event, and the open loop was short on the extracted pump.
      * - 3.21
        - None kept
        - Five resizings of the output-gate reset traded returned charge against open loop (section 10).
      * - 3.22
        - Input switch of 60 um with a 0.86 pF boost capacitor
        - The refill through the plate driver's pull-down was short of VDD.
      * - 3.23
        - Output PMOS of the 2VDD kick as an sg13_hv PMOS gated from MG
        - The sg13_lv device saw 1.74 V at fast.
      * - 3.24
        - XMD pulls K down one gate before the plate falls, slower plate fall, XPG of 8 um
        - K and PG were forward-biased into the ST well by 0.50 and 0.70 V.
      * - 3.25
        - NMOS from VPP gated by AN lifts the level shifter's YN
        - YN went to -0.33 V and put 1.56 V on the keepers at slow.
      * - 3.26
        - 15 fF of cap_cmim on KL
        - KL was coupled 0.33 V under VSS and 0.30 V over VDD.
      * - 3.27
        - Input-reset release from a tap at half the first delay element
        - The input kick rose only 0.343 ns after the release at fast.
      * - 3.28
        - None kept
        - Three clk4ph changes moved the input-gate reset but cost window at slow (section 10).
      * - 3.29
        - None kept
        - Three wells of XMRO's own failed on the schematic (section 10).
      * - 3.30
        - Both clamp devices in one n-well on their middle node
        - The middle node sat 0.49 V over VDD in regulation with a well on a rail.
      * - 3.31
        - sg13_hv NMOS lengthened to 0.6 um at the same W/L
        - The kit states the 3.3 V rating from 0.6 um. The returned charge at slow rose from 21.3 to 26.0 %.
      * - 3.32
        - None kept
        - Three wells for the precharge PMOS XMP fell behind the plate edge (section 10).
      * - 3.33
        - None kept
        - Two changes of the reset path met the gap by too little or put an lv PMOS at 1.57 V (section 10).
      * - 4.1
        - System bench cut to 1.41 us at reltol 1e-3
        - It did not finish in 30 minutes at tt.
      * - 4.2
        - Wordline edge measured at a fixed 0.6 V
        - ngspice takes no expression as a crossing value.
      * - 4.3
        - Stored nodes measured one by one
        - A measure read a vector that ``.save`` had left out.
      * - 4.4
        - Every ``.control`` block ends with ``quit``
        - ngspice ran the analysis a second time and lost the param measures.
      * - 4.5
        - Idle bench raises EN at 2 ns
        - The operating point with EN high did not converge on the extracted pump.
      * - 4.6
        - Idle bench runs 5.0 us and averages a whole cycle
        - A refresh cycle at no load lasts about 1.9 us.
      * - 4.7
        - No change kept, the supply measure needs a pause between bursts
        - Shorter idle runs held a single burst.
      * - 4.8
        - All runs at one priority
        - Recovery runs at a lower priority passed signoff's time-out.
      * - 4.9
        - Idle bench at reltol 1e-3, recovery runs after the generator's idle bench, CPU time read from /proc
        - CI took 3511 s as fourteen runs shared eight cores.
      * - 4.10
        - Plate edges at 0.3 V within their own half period, EN at 2 ns in the timing bench
        - The refill lift of the plate node was taken for its edge.
      * - 4.11
        - Recovery load pulse at 3.6 us, run ends by 7 us
        - The bench passed its time-out under load.
      * - 4.12
        - Timing bench starts from 0 V with VDD and a 1.20 V source on VPP ramped
        - Its operating point did not converge at sf and slow.
      * - 4.13
        - System bench ramps the generator's VDD from 0 V, EN at 0.3 us
        - Its operating point did not converge at sf with the redrawn pump.
      * - 4.14
        - None kept, shorter pauses and waits instead
        - A larger time-step cap stopped runs at the CLK node.
      * - 4.15
        - Open loop starts at 1.45 V again, 0.9 us with 0.25 us windows
        - A start at 1.43 V drifted by 9.3 mV/us.
      * - 4.16
        - Timing bench back at reltol 1e-4
        - At 1e-3 the window at slow read 3.9445 ns.
      * - 4.17
        - Both CI runs use every core again
        - Fewer simulations at once were charged more CPU time.
      * - 5.1
        - None kept
        - A diode from VDD and a timed clamp release did not start the pump from 0 V.
      * - 5.2
        - Start-up comparator on the regulation divider taken out, detector with its own bias instead (R14)
        - It met start-up but moved the trip and stopped a trip sample.
      * - 5.3
        - No change, the margin is stated
        - The trip sigma depends on which seeds reach the comparator.
      * - 6.1
        - n-well 1.3 um past every ntap1
        - The PCell's own nBuLay left slivers (NBL.a).
      * - 6.2
        - Ntaps inside long PMOS groups
        - P+ lay too far from a well tie (LU.a).
      * - 6.3
        - Via4 arrays at most 1.2 um square, tracks past their risers
        - Arrays spilled past their metal.
      * - 6.4
        - One ThickGateOx over neighbouring sg13_hv devices
        - Neighbouring boxes were 0.05 um apart.
      * - 6.5
        - Bent rppd segments of (l - 1.18 bends)/(bends + 1)
        - LVS counts 1.18 um for each bend.
      * - 6.6
        - Estimated wire loads taken out of the drawn cells
        - LVS refuses ideal capacitors.

10 Rows not met
---------------

The rows and parts that are not met are listed in the following table with their best figures and the runs that made them. Each stands in the pending list, and the three attempts recorded for each open row are in *Design failures*.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Row or part
     - Limit
     - Best figure and run
   * - junction
     - 0.3 V forward
     - 0.9607 V (tt) to 1.2260 V (slow) at the drain of XMRO into its well on the output gate at every plate rise, and 0.2943 V (fast) to 0.6215 V (slow) at the precharge PMOS XMP during the VDD ramp (run A, pump schematic). Three attempts each (sections 3.29 and 3.32).
   * - timing_gap
     - 0.5 ns
     - -0.7252 ns (fast) to -5.3150 ns (slow), the input-gate reset after the plate rise (run F). Three clk4ph changes and two pump_drv changes (sections 3.28 and 3.33).
   * - efficiency (stretch)
     - 50 %
     - 29.27 % at tt (run A), and 29.67 % over 18 events from 1 to 2 us on commit 461f6fc. The model at tt gives 28.9 % (section 7), as each fired event draws 2.9 times its delivered charge from VDD plus 1.4 pC in the model bench's fit.
   * - returned charge
     - 1 % of the delivered charge
     - 26.0 % at slow and 5.41 % at fast through the output switches' channels (charge bench on the pump schematic, working tree of commit efecc52). Not run again on the final cells.
   * - refill level
     - 30 mV short of VDD
     - 45.8 mV (slow) and 25.3 mV (fast), first event of each branch left out (charge bench on the pump schematic, working tree of commit efecc52).
   * - sg13_lv on VPP in open loop
     - 1.5 V
     - 1.43 V at slow on the extracted pump, but 1.63 V (tt), 1.80 V (fast) and 1.83 V (fs) from 1.45 V over 1.5 us (``signoff sim`` on commit c6c8b6b). In regulation VPP stays at or under 1.2464 V.
   * - CI CPU time
     - 9000 s of ngspice time
     - 28545 s charged in 5421 s of wall time (run F), 29079 s in 5399 s in run A.
   * - own script of LU.b and the wide-metal spacing rules
     - a second measurement of two kit rules
     - not written, because ``signoff drc`` runs the kit's KLayout deck on the drawn pump, and that deck checks both rules on the same layout
