# lilvpp

lilvpp is a boosted write-wordline generator for a low-voltage ternary CAM on IHP SG13G2. A one-stage, two-branch, gate-boosted sg13_hv NMOS doubler charges a 200 pF reservoir (VPP) from the 0.9 to 1.1 V rail. A rhigh divider and a clocked StrongARM comparator skip whole pump events while VPP is above the 1.18 V trip, so VPP is regulated near 1.20 V. A cross-coupled level shifter and a PMOS driver put VPP on the write wordline of a 16-cell TCAM row.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated in ngspice with the kit's models. The figures below are from the schematic. Nothing is drawn or extracted yet.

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
| clk4ph | Gated non-overlapping phases from CLK: plate, output-gate reset, output kick, input-gate reset and refill kick for each branch, the comparator clock, and the two decision flip-flops |
| pump_drv | Tapered sg13_lv plate drivers from VDD, and level shifters and kick drivers supplied from VPP |
| pump_core | Two branches, each a 4 pF cap_cmim flying capacitor with sg13_hv input and output switches, their boost capacitors and bootstrapped gate resets, and the standby clamp |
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

## 3 Results

RESULTS_TABLE

## 4 Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command, which is installed on the build machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending`, and the run then ends in SIGNOFF OPEN.

Two commands do everything on a fresh machine:

```
make        # the whole circuit at tt, then plots of VPP, WL and the matchline in doc/figures/
make test   # the measurement tests and the lock check
```

`make sim BENCH=wake CORNER=slow` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make tables` rewrites the gm/ID and inverter delay tables in `doc/tables/` that the size comments cite. `bash .ci/run` is what CI runs.

## 5 Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | ngspice decks, one a row of the specification, and `cam_decks.py`, which writes `row.sp` and `system.sp` |
| python/lilvpp/ | measurement of wake, band, ripple, supply current and sigma; table and plot scripts |
| tests/ | tests of the measurement code on synthetic waveforms |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, tables and figures |
