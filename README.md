# lilvpp

lilvpp is a boosted write-wordline generator for a low-voltage ternary CAM on IHP SG13G2. A one-stage, two-branch, gate-boosted sg13_hv NMOS doubler charges a 200 pF reservoir (VPP) from the 0.9 to 1.1 V rail. A rhigh divider and a clocked StrongARM comparator skip whole pump events while VPP is above the 1.18 V trip, so VPP is regulated near 1.20 V. A cross-coupled level shifter and a PMOS driver put VPP on the write wordline of a 16-cell TCAM row.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's models. The pump (pump_drv and pump_core) is also drawn, by the gdstk script `layout/pump.py` over the kit's PCells, and is DRC and LVS clean. Every bench that instantiates the pump simulates its extracted netlist, and each figure below says which netlist made it.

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
| tcam16t, tcam_col, tcam_row | The bench load: one row of 16 own 16-transistor cells with bitline and search-line drivers, matchline precharge and sense, and the other 63 rows as cap_cmim loads |

## 2 Ports

The top level has the following ports.

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V, 0 V | CAM rail and ground |
| CLK | input | VDD | 50 MHz clock |
| EN | input | VDD | generator enable; low ties VPP to VDD |
| VREF | input | 0.6 V | reference |
| WLSEL | input | VDD | row select |
| WL | output | VPP | write wordline |
| VPP | output | 1.14 to 1.26 V | boosted rail |

## 3 Power-up

With EN low the clamp ties VPP to VDD. At the slow corner with 50 uA on VPP it brings VPP within 30 mV of VDD 0.361 us after VDD has settled, and within 12.6 mV by the time the wake bench raises EN at 1 us (wake bench in `.ci/run` on a clean clone of commit 461f6fc, extracted pump). EN should therefore rise no earlier than 0.4 us after VDD has settled for the wake time below to hold. An earlier EN is safe all the same: with EN high the VPP-low detector keeps the clamp on until VPP is near VDD, and the generator reaches the band from 0 V within the start-up time below.

## 4 Results

The figures below come from one run, `.ci/run` on a clean clone of commit abdc6a3, at the five corners of the specification (tt; slow: ss, 0.9 V, -40 C; fast: ff, 1.1 V, 85 C; sf: 0.9 V, -40 C; fs: 1.1 V, 85 C), unless a row names another run. Every bench that holds the pump simulated its extracted netlist with the other blocks as schematics (the netlist column says "extracted pump"); signoff's own report calls these figures schematic, because the other blocks are not drawn. The generator's run ended in SIGNOFF OPEN, since the model and logic rows are not built yet and stand in `signoff/pending`, and the drawn pump's run in SIGNOFF PASS.

| row | limit | figure | netlist | status |
|---|---|---|---|---|
| vpp_low | at least 1.14 V | 1.1401 V (tt) to 1.1403 V (fs), the band-entry level itself. The regulated minimum, from the first skipped event to the end, is 1.1748 V (fast) to 1.1814 V (sf), 1.1778 V at tt | extracted pump | met |
| vpp_high | at most 1.26 V | 1.2037 V (slow) to 1.2239 V (fast), 1.2115 V at tt | extracted pump | met |
| function_tt | 0 errors | 0 at tt | extracted pump | met |
| function | 0 errors | 0 at all five corners | extracted pump | met |
| wake | at most 3.0 us | 0.147 us at tt; 0.0465 us (fs) to 0.4307 us (slow) | extracted pump | met |
| startup | at most 3.0 us | 0.219 us at tt; 0.0686 us (fast) to 0.6321 us (slow) | extracted pump | met |
| open_loop | at least 1.40 V at slow | 1.4342 V, drift 0.2 mV/us (limit of the last three window averages; the last window stands, as it no longer moves) | extracted pump | met |
| open_loop, drawn pump | at least 1.40 V at slow | 1.4342 V, drift 0.2 mV/us | extracted | met |
| trip_spread | 1.155 to 1.205 V, mean and 3 sigma, 50 samples at slow | 1.1645 to 1.1928 V; on 200 samples 1.1656 to 1.1930 V with no failed run (`make trip200` on commit 5551d99) | schematic | met |
| write_margin | sigma over mean at most 0.2, 50 samples at slow | 0.0367 | schematic | met |
| write_margin_sign | mean at least 0 V | 0.400 V | schematic | met |
| idle_current | at most 35 uA at tt | 31.85 uA over two whole refresh cycles of 3.68 us, drift 0.10 uA/us from the first half to the second, at reltol 1e-3 (31.68 uA over one cycle of 1.86 us at 1e-4, `signoff sim` on commit f7e0d08) | extracted pump | met |
| efficiency (stretch) | at least 50 % at tt | 31.26 % over 18 events in 0.95 us; the VDD current drifts 26.6 uA/us from the first half of those events to the second (190.5 uA on average), so the two halves alone would give efficiencies about 2 points apart | extracted pump | missed, stretch row (design review, R8) |
| model_wake, ctrl_bench, ctrl_reset, flow rows | | none | | pending: the model and vpp_ctrl are not built |

The wake bench also prints the pump's own figures, on the extracted pump. The net current out of the pump at VPP = VDD, its VPP-side drivers included, is 165 uA at tt and 50 uA (slow) to 304 uA (fs). The output-gate peak is 2.47 to 2.66 V and the input-gate peak 2.30 to 2.76 V, inside the 3.3 V rating. Two pump figures are still open, and are read on the pump's schematic by the charge bench (`make charge`), because the extracted netlist names no device whose channel current could be read: the charge returned from VPP through the output switches, 3.41 % (fast) to 21.33 % (slow) against 1 %, and the refill of the flying node, 57.2 mV short of VDD at slow and 36.3 mV at fs against 30 mV (`signoff sim signoff/lilvpp.toml charge` at each corner on commit 20d1d63; design review, R12 and R13).

Recovery with EN high is held by `.ci/run` itself, because it has no row: after a 2.5 us clock pause and after a 500 uA pulse of 0.5 us, VPP is back in the band within 0.079 us (fs) to 0.4325 us (slow) and 0.0663 us (fast) to 0.4412 us (slow), on the extracted pump.

The same run took 2296 s of wall time on 8 cores, within the 45 minutes set for it. Its ngspice runs used 12834 s of CPU time, read from /proc by each deck, besides 743 s of elapsed analysis time in the trip and write-margin samples, whose decks print no CPU line. The system bench took 663 s of CPU time at tt. The recovery runs start once the generator's run has started its idle bench, and that run ends with its planted fault's open loop (480 s). `.ci/run` prints each bench's CPU and elapsed time at its end.

![VPP in the system bench at tt](doc/figures/system_vpp.png)

![WL, matchline and MATCH during the write and the two searches at tt](doc/figures/system_wl_ml.png)

![The drawn pump](doc/figures/pump_layout.png)

The first plot shows the wake from VPP = VDD into the band and the refresh events in regulation, and the second the wordline on VPP during the write, the match (MATCH high) and the one-bit mismatch (matchline discharged). Both were drawn by `python -m lilvpp.plots` from the system bench's waveforms at tt of `.ci/run` on commit b705722, before the redesign, and were not drawn again. The third is the layout of the pump, drawn by `make layout`, with branch A on the left and branch B mirrored on the right.

## 5 Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, the kit's Python with the klayout module named by `PYTHON_EXE` (with gdstk, for the layout), and `signoff`, the project's sign-off command, which is installed on the build machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending`, and the run then ends in SIGNOFF OPEN.

Two commands do everything on a fresh machine, the set-up included:

```
make        # the whole circuit at tt, then plots of VPP, WL and the matchline in doc/figures/
make test   # the measurement tests and the lock check
```

Both first run `make setup`, which installs the packages of `requirements.txt` in Python 3 and gdstk in the kit's Python. `make sim BENCH=wake CORNER=slow` runs one bench at one corner, `make signoff` runs the whole sign-off, `make layout` writes the pump's GDS to `build/gds/`, and `make picture` draws it in `doc/figures/`. The targets that simulate the pump build its layout first. `make charge` runs the charge bench and `make stress` the stress bench on the pump's schematic at every corner. Outside CI, `make trip200` runs the trip bench on 200 samples at slow and `make crossings` runs each block's shortest bench at the corner crossings of *Corner crossings*. `make tables` rewrites the gm/ID and inverter delay tables in `doc/tables/` that the size comments cite. `bash .ci/run` is what CI runs.

## 6 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | the gdstk script that draws the pump |
| benches/ | ngspice decks, one a row of the specification, the recovery, timing, stress and charge decks, `cam_decks.py`, which writes `row.sp` and `system.sp`, and the crossings configuration |
| python/lilvpp/ | measurement of wake, band, ripple, supply current, sigma and device stress; table and plot scripts |
| tests/ | tests of the measurement code on synthetic waveforms, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | architecture changes, design review, design failures, corner crossings, tables and figures |
