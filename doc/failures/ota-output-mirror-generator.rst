Output mirror rows from the generator
=====================================

The output mirror of dw_ota (XMPB and the five fingers of XM7, with dummies)
is one `sg13_hv_pmos` call with ten rows of 0.4/4 um. With `viagate 0` the
generator put the outer gate strips 0.12 um from its own guard ring (M1.b,
0.18 um), and at this width its source and drain Metal1 (0.078 um²) and
Metal2 (0.068 um²) are under the minimum areas (M1.d, M2.d). The rows are
now drawn with the gate vias on, the drain and source Metal1 and Metal2 are
widened outwards in the script, and DRC is clean.

Dummy rows first had their gates on BPO with drain and source on VBAT. LVS
does not drop such a device, so it counted six pMOS against five. Each
dummy now has gate, drain and source on VBAT.
