# lilvpp

lilvpp is a boosted write-wordline generator for a low-voltage ternary CAM on IHP SG13G2. A one-stage, two-branch, gate-boosted sg13_hv NMOS doubler charges a 200 pF reservoir (VPP) from the 0.9 to 1.1 V rail. A rhigh divider and a clocked StrongARM comparator skip whole pump events while VPP is above the 1.18 V trip, so VPP is regulated near 1.20 V. A cross-coupled level shifter and a PMOS driver put VPP on the write wordline of a 16-cell TCAM row.

Every analog block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's models. A real-number SystemVerilog model of the pump and its loop (`model/`) takes its parameters from block runs at each corner and carries the records too long for the transistors. The datasheet, *lilvpp datasheet* (`doc/datasheet.rst`), gathers the figures by row and corner with the main curves, the model's long records and what changed from the original tripler. The pump (pump_drv and pump_core) is also drawn, by the gdstk script `layout/pump.py` over the kit's PCells, and is DRC and LVS clean. Every bench that instantiates the pump simulates its extracted netlist, and each figure below says which netlist made it.

## 1 Block diagram

```
 CLK ──► clk4ph ──plate, kick and reset phases─► pump_drv ──► pump_core ──┬──► VPP ──┬──► lvl_shift ─► wl_drv ─► WL
 EN ───►   ▲                                                  ▲ clamp     │   vpp_res │      ▲ WLSEL
           │ UP, CMPCK                                        └─ ENH      ▼           │
           └──────────── cmp_sa ◄──── VFB ◄──── vpp_div ◄─────────────────┘           └──► other rows' drivers
 VREF (0.6 V) ──────────────┘
```

The blocks are listed in the following table.

| block | function |
|---|---|
| clk4ph | Two cross-coupled NOR gates with RC delay elements (rppd and cap_cmim) in their feedback, giving non-overlapping event windows for the two branches, with the plate, output-gate reset and kick phases nested one element apart, per-branch gating by each branch's own decision, and the comparator clock |
| pump_drv | Tapered sg13_lv plate drivers from VDD, output-gate kick drivers and reset controls supplied from VPP, and a bootstrapped kick of twice VDD for each input gate, supplied from VDD, whose output stage is an sg13_hv inverter supplied from its storage node |
| pump_core | Two branches, each a 5 pF cap_cmim flying capacitor with sg13_hv input and output switches, their boost capacitors and bootstrapped gate resets, and the standby clamp of two series sg13_lv PMOS in one n-well on their middle node |
| pump | pump_drv and pump_core as one drawn cell, with the flying nodes and switch gates of both branches (FA, FB, GOA, GOB, GIA, GIB) as ports for the benches only |
| vpp_det | VPP-low detector: a PMOS current comparator of VPP against VDD that holds the clamp on while VPP is 39 to 83 mV or more under VDD, so the generator restarts from any VPP |
| vpp_res | 200 pF reservoir of 25 cap_cmim units |
| vpp_div | rhigh divider with ratio 0.6/1.18 and cap_cmim compensation, 4.5 pF at the tap |
| cmp_sa | StrongARM comparator with SR latch, 4.5 pF on VREF |
| lvl_shift | Cross-coupled VDD to VPP level shifter, for WLSEL and for the clamp gate |
| wl_drv | PMOS wordline driver on VPP |
| lilvpp | Top level |
| vpp_ctrl | READY and FAULT logic in synthesisable SystemVerilog (`rtl/`), clocked by CLK, with two-flop synchronisers on EN and UP |
| tcam16t, tcam_col, tcam_row | The bench load: one row of 16 own 16-transistor cells with bitline and search-line drivers, matchline precharge and sense, and the other 63 rows as cap_cmim loads |

## 2 Ports

The lilvpp subcircuit has the following ports.

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V, 0 V | CAM rail and ground |
| CLK | input | VDD | 50 MHz clock |
| EN | input | VDD | generator enable; low ties VPP to VDD |
| VREF | input | 0.6 V | reference |
| WLSEL | input | VDD | row select |
| WL | output | VPP | write wordline |
| VPP | output | 1.14 to 1.26 V | boosted rail |

vpp_ctrl has the following ports. It is delivered as RTL and is not connected to lilvpp, which does not bring out the comparator's decision UP.

| port | direction | level | description |
|---|---|---|---|
| RST_N | input | VDD | reset of vpp_ctrl, active low |
| READY | output | VDD | VPP is regulated: an event has been skipped since EN rose |
| FAULT | output | VDD | no event skipped for 1024 CLK periods while enabled |

The timing of READY and FAULT is given in the datasheet, *lilvpp datasheet*, section 8.

## 3 Power-up

With EN low the clamp ties VPP to VDD. At the slow corner with 50 uA on VPP it brings VPP within 30 mV of VDD 0.361 us after VDD has settled, and within 14.1 mV by the time the wake bench raises EN at 0.6 us (wake bench in `.ci/run` on a clean clone of commit bc9f77a, extracted pump). EN should therefore rise no earlier than 0.4 us after VDD has settled for the wake time below to hold. An earlier EN is safe all the same: with EN high the VPP-low detector keeps the clamp on until VPP is near VDD, and the generator reaches the band from 0 V within the start-up time below.

## 4 Results

The figures below come from one run, `.ci/run` on a clean clone of commit bc9f77a, at the five corners of the specification (tt; slow: ss, 0.9 V, -40 C; fast: ff, 1.1 V, 85 C; sf: 0.9 V, -40 C; fs: 1.1 V, 85 C), unless a row names another run. Every bench that holds the pump simulated its extracted netlist with the other blocks as schematics (the netlist column says "extracted pump"); signoff's own report calls these figures schematic, because the other blocks are not drawn. The stress bench simulates the pump's schematic, so that every device keeps its name. The generator's run ended in SIGNOFF OPEN, with every row met except those in `signoff/pending`, and all three planted faults were caught. The drawn pump's run ended in SIGNOFF PASS, its planted layout fault caught. The datasheet, *lilvpp datasheet*, section 5, gives every figure by corner.

| row | limit | figure | netlist | status |
|---|---|---|---|---|
| vpp_low | at least 1.14 V | 1.1400 V (tt) to 1.1404 V (fs), the band-entry level itself. The regulated minimum, from the first skipped event to the end, is 1.1861 V (fast) to 1.2018 V (slow), 1.1974 V at tt | extracted pump | met |
| vpp_high | at most 1.26 V | 1.2232 V (sf) to 1.2464 V (fs), 1.2360 V at tt | extracted pump | met |
| function_tt | 0 errors | 0 at tt | extracted pump | met |
| function | 0 errors | 0 at all five corners | extracted pump | met |
| wake | at most 3.0 us | 0.1502 us at tt; 0.0471 us (fs) to 0.4223 us (slow) | extracted pump | met |
| startup | at most 3.0 us | 0.2389 us at tt; 0.0776 us (fast) to 0.6708 us (slow) | extracted pump | met |
| open_loop | at least 1.40 V at slow | 1.4274 V, drift -3.3 mV/us over 0.9 us (the generator's own run of the same bench, limit of the last three window averages); 1.4278 V, drift -1.3 mV/us, over 1.5 us on commit 461f6fc | extracted pump | met |
| open_loop, drawn pump | at least 1.40 V at slow | 1.4274 V, drift -3.3 mV/us | extracted | met |
| trip_spread | 1.155 to 1.205 V, mean and 3 sigma, 50 samples at slow | 1.1645 to 1.1928 V (mean 1.17866 V, sigma 4.70 mV); the comparator and divider did not change | schematic | met |
| write_margin | sigma over mean at most 0.2, 50 samples at slow | 0.0367 | schematic | met |
| write_margin_sign | mean at least 0 V | 0.400 V | schematic | met |
| idle_current | at most 35 uA at tt | 34.5117 uA over two whole refresh cycles of 1.74 us, drift -0.0045 uA/us from the first to the second | extracted pump | met, 0.49 uA of margin |
| efficiency (stretch) | at least 50 % at tt | 29.27 % over 13 events in 0.63 us; the VDD current drifts -22.7 uA/us from the first half of those events to the second (204.0 uA on average). Over 18 events from 1 us to 2 us it was 29.67 % on commit 461f6fc | extracted pump | missed, stretch row (design review, R8) |
| model_wake | model's wake error at most 15 % at tt | 1.529 % (model 0.1479 us, transistors 0.1502 us); 1.824 % at slow and 2.548 % at fast (`make model` on commit bc9f77a) | model, extracted pump | met |
| ctrl_bench | 0 failed checks | 0 | vpp_ctrl and the model | met |
| ctrl_reset | 0 unknown outputs after reset | 0, and 0 on the routed netlist with the kit's cell models | vpp_ctrl | met |
| flow_setup | at least 0 ns | 7.6439 ns (slow), 7.8546 ns (fast), 5 % derate | routed vpp_ctrl | met |
| flow_hold | at least 0 ns | 0.3275 ns (slow), 0.1058 ns (fast), 5 % derate | routed vpp_ctrl | met |
| flow_route | 0 violations | 0 | routed vpp_ctrl | met |

The project's own rows follow. They guard design choices, and signoff judges them at every corner like the specification's rows.

| row | limit | figure | netlist | status |
|---|---|---|---|---|
| lv_vgs, lv_vgd, lv_vds | at most 1.5 V | 1.3315 V (tt) to 1.4442 V (fast, the drain-source voltage of the input-reset inverter's PMOS) | pump schematic | met |
| hv_vgs, hv_vgd, hv_vds | at most 3.3 V | 2.5103 V (sf) to 2.8772 V (fs, the input-gate reset control XNRI) | pump schematic | met |
| hv_length | 0 devices | 0: every sg13_hv NMOS is 0.6 um or longer and every sg13_hv PMOS 0.5 um or longer | pump schematic | met |
| junction | at most 0.3 V forward | 0.9607 V (tt) to 1.2260 V (slow), the drain of the output-gate reset PMOS XMRO into its well on the output gate at each plate rise; among the sg13_lv devices the precharge PMOS XMP of the 2VDD kick driver, 0.2943 V (fast) to 0.6215 V (slow), during the VDD ramp | pump schematic | missed, pending with three attempts each (design review, R20 and R21) |
| recover_clock | at most 3.0 us | 0.1985 us at tt; 0.0863 us (fast) to 0.4315 us (slow), after a 1.0 us clock pause. With the 2.5 us pause of commit 461f6fc it was 0.0871 to 0.4620 us, as the clamp holds VPP in a sawtooth of some tens of millivolts and the restart finds it at another point of it | extracted pump | met |
| recover_load | at most 3.0 us | 0.1400 us at tt; 0.0766 us (fast) to 0.4317 us (slow), after 500 uA for 0.5 us | extracted pump | met |
| timing_output_gap | at least 0.5 ns | 0.5133 ns (fast) to 1.0743 ns (slow), 0.7533 ns at tt | extracted pump | met |
| timing_window | at least 4.0 ns | 4.0332 ns (slow) to 7.3533 ns (fast), 6.3013 ns at tt. The pump's schematic gives 3.94 ns at slow | extracted pump | met by 33 ps at slow |
| timing_gap | at least 0.5 ns | -5.3150 ns (slow) to -0.7252 ns (fast): the input-gate reset comes on after the plate has risen, while the input switch is already off; every other gap is at least 0.5133 ns | extracted pump | missed, pending with three attempts (design review, R22) |

The system bench now powers the generator up from 0 V and raises EN 0.3 us later, because its operating point with VDD up did not converge at sf with the redrawn pump (Design failures, section 4.13). The divider, rhigh with 4.5 pF at its tap, is still settling then, so in this bench the loop regulates about 20 mV higher than after a start from a settled operating point: on commit b73cf05, with EN at 20 ns and the memory cycle at 0.7 us, the same cells gave a regulated minimum of 1.1779 to 1.1824 V and a maximum of 1.2055 to 1.2198 V at tt, slow, fast and fs (its run at sf did not start).

The wake bench also prints the pump's own figures, on the extracted pump. The net current out of the pump at VPP = VDD, its VPP-side drivers included, is 156 uA at tt and 51 uA (slow) to 293 uA (fs). The output-gate peak is 2.48 to 2.66 V and the input-gate peak 2.33 to 2.78 V, inside the 3.3 V rating. Two pump figures are still open, and are read on the pump's schematic by the charge bench (`make charge`), because the extracted netlist names no device whose channel current could be read: the charge returned from VPP through the output switches, 26.0 % at slow against 1 %, and the refill of the flying node, 45.8 mV short of VDD at slow against 30 mV (signoff/pending gives the runs; design review, R12 and R13).

The same run took 5421 s of wall time on 8 cores. Its ngspice runs were charged 28545 s by `lilvpp.cputime` (CPU time, or elapsed time where a run printed no CPU line), far more than the 9000 s budget of the design review (R24): the system bench 6324 s for five corners, the recovery bench 5080 s, the idle run 3083 s, the trip samples 2508 s and the model bench 519 s. The budget is listed as open in `signoff/pending`. `.ci/run` prints each bench's CPU and elapsed time at its end.

![VPP in the system bench at tt](doc/figures/system_vpp.png)

![WL, matchline and MATCH during the write and the two searches at tt](doc/figures/system_wl_ml.png)

![The drawn pump](doc/figures/pump_layout.png)

The first plot shows the power-up, the wake into the band and the refresh events in regulation, and the second the wordline on VPP during the write, the match (MATCH high) and the one-bit mismatch (matchline discharged). Both were drawn by `python -m lilvpp.plots` from the system bench's waveforms at tt of `make` on a fresh clone of commit 461f6fc. The third is the layout of the pump, drawn by `make picture`, with branch A on the left and branch B mirrored on the right.

## 5 Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, the kit's Python with the klayout module named by `PYTHON_EXE` (with gdstk, for the layout), and `signoff`, the project's sign-off command, which is installed on the build machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending`, and the run then ends in SIGNOFF OPEN.

Two commands do everything on a fresh machine, the set-up included:

```
make        # the whole circuit at tt, then plots of VPP, WL and the matchline in doc/figures/
make test   # the measurement tests and the lock check
```

Both first run `make setup`, which installs the packages of `requirements.txt` in Python 3 and gdstk in the kit's Python. `make sim BENCH=wake CORNER=slow` runs one bench at one corner, `make signoff` runs the whole sign-off, `make layout` writes the pump's GDS to `build/gds/`, and `make picture` draws it in `doc/figures/`. The targets that simulate the pump build its layout first. `make charge` runs the charge bench and `make stress` the stress bench on the pump's schematic at every corner. Outside CI, `make trip200` runs the trip bench on 200 samples at slow and `make crossings` runs each block's shortest bench at the corner crossings of *Corner crossings*. `make model` runs the model bench at tt, slow and fast, `make ctrl` the logic bench and reset test, and `make flow` takes vpp_ctrl through the kit's OpenROAD flow. `make records` runs the long records of the model in Icarus (VPP, events, supply current and efficiency at loads of 0 to 50 uA, and 1 ms with the load stepping between 0 and 50 uA) into `build/records`, and `PARAMS=FILE` passes a parameter file of the model bench. `make wmargin-sf` runs the write-margin bench at sf, and `make datasheet-figures` draws the datasheet's curves in `doc/figures/` from kept runs. `make tables` rewrites the gm/ID and inverter delay tables in `doc/tables/` that the size comments cite. `bash .ci/run` is what CI runs.

## 6 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the gdstk script that draws the pump |
| model/ | the real-number SystemVerilog model, one block a file |
| rtl/ | vpp_ctrl, the READY and FAULT logic |
| flow/ | the OpenROAD flow settings, constraints and script of vpp_ctrl |
| benches/ | ngspice decks, one a row of the specification, the recovery, timing, stress and charge decks, `cam_decks.py`, which writes `row.sp` and `system.sp`, and the crossings configuration; `model/`, the block decks and wake testbench of the model bench; `ctrl/`, the testbench of vpp_ctrl around the model and its reset test; `records/`, the testbenches of the model's long records |
| python/lilvpp/ | measurement of wake, band, ripple, supply current, sigma and device stress; the model bench (`model.py`), the long records (`records.py`), table and plot scripts |
| tests/ | tests of the measurement, fit and report code on synthetic data, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet, architecture changes, design review, design failures, corner crossings, tables and figures |
