* ==============================================================================
* lilvpp.spice                     Boosted write-wordline generator, top level
* ==============================================================================

.subckt lilvpp VDD VSS CLK EN VREF WLSEL WL VPP

* ------------------------------------------------------------------------------
* Clock phases and gating
* ------------------------------------------------------------------------------
XCLK  CLK EN UP CMPCK PA PB OA OB RA RB IA IB JA JB VDD VSS clk4ph

* ------------------------------------------------------------------------------
* Drivers and pump
* ------------------------------------------------------------------------------
XPUMP PA PB OA OB RA RB IA IB JA JB ENH VDD VPP VSS FA FB GOA GOB GIA GIB pump
XRES  VPP VSS vpp_res

* ------------------------------------------------------------------------------
* Regulation
* ------------------------------------------------------------------------------
XDIV  VPP VFB VSS vpp_div
XCMP  CMPCK VFB VREF UP VDD VSS cmp_sa

* ------------------------------------------------------------------------------
* Standby clamp control and wordline
* ------------------------------------------------------------------------------
* The clamp holds VPP near VDD while EN is low or VPP is low.
XDET  EN ENK VDD VPP VSS vpp_det
XLSEN ENK ENH ENHB VDD VPP VSS lvl_shift
XLSWL WLSEL WLSELH WLSELHB VDD VPP VSS lvl_shift
XWLD  WLSELHB WL VPP VSS wl_drv

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CwUP    UP     VSS 5f  $ comparator to clock generator
CwCMPCK CMPCK  VSS 10f $ clock generator to comparator
CwVFB   VFB    VSS 5f  $ divider tap route
CwENH   ENH    VSS 20f $ across the pump to the clamp gate
CwWLSHB WLSELHB VSS 2f
CwVPP   VPP    VSS 50f $ VPP strap from reservoir to divider and driver

.ends lilvpp
