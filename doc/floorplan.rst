Floorplan
=========

The analog core is planned as below until the macro is assembled. The three
drawn blocks have their sizes from their GDS. dw_reference, dw_threshold and
dw_comparator are not drawn yet, and their sizes are estimates. dw_ota is
turned by 90 degrees and mirrored, so that its INP and INN edge faces the
lower edge of dw_feedback, where INN, DETN, AMP, VSS, VREF, DETP and INP leave
side by side. dw_detector is mirrored left to right, so that its DETP, DETN and BN
pins face dw_feedback. Distances are in um.

::

     x: 0          54  60                                         148
        +-----------+   +--------------------------------------------+ y 147
        |dw_detector|   |                                            |
        | 54 x 42   |   |               dw_feedback                  |
        | mirrored  |   |                 88 x 67                    |
        |           |   |                                            |
        |           |   |                                            |
        +---BN-DETP-+   +READY------INN-DETN-AMP-VSS-VREF-DETP-INP---+ y 80
            |    DETN====DETN, DETP along the channel (y 78)==^=====^
            |           |          \          |          /
            |           |           +--INN----+---INP--+      channel 4 um
            |           |           |      dw_ota      |  y 76
            |           |           |  38 x 68, turned |
            |           |           |  and mirrored    |     +-------------+
            |           |           |                  |     | dw_threshold|
            |           |           +---AMP-------BN---+ y 8 | 40 x 60     |
            |           |                |                   | (estimate)  |
        +---+-----------+----+       +---+----------+          +------+------+
        |  dw_reference      |       | dw_comparator |<-----VTH-------+
        |  40 x 40 (estimate)|-READY>| 40 x 40 (est.)|
        +--------------------+       +---------------+

The wires between blocks run on Metal2 and Metal3, 0.4 um wide. Their
capacitance per um comes from the kit's typical extraction figures for Magic
(area and perimeter capacitance to the substrate): 18.2 aF/um\ :sup:`2` and
34.8 aF/um for Metal2, 12.0 aF/um\ :sup:`2` and 31.4 aF/um for Metal3, which
give 0.077 and 0.068 fF/um. BP runs on Metal2 over a Metal1 strip on VBAT,
0.126 fF/um to VBAT (67.2 aF/um\ :sup:`2` and 49.5 aF/um from Metal2 to
Metal1), so that the supply moves with the gates that BP drives.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length (um)
     - Layer
     - Load (fF)
   * - INN
     - dw_feedback lower edge to dw_ota across the channel
     - 20
     - Metal3
     - 1.4 to VSS
   * - INP
     - the same, nearer the OTA pin
     - 12
     - Metal3
     - 0.8 to VSS
   * - DETP
     - dw_detector's right edge along the channel
     - 65
     - Metal2
     - 4.4 to VSS
   * - DETN
     - the same, to the nearer pin
     - 50
     - Metal2
     - 3.4 to VSS
   * - AMP
     - dw_feedback down the left side of dw_ota, and on to dw_comparator
     - 100
     - Metal2
     - 7.7 to VSS
   * - VTH
     - dw_threshold to dw_comparator
     - 50
     - Metal2
     - 3.9 to VSS
   * - READY
     - dw_reference to the lower left corner of dw_feedback, and to dw_comparator
     - 120
     - Metal2
     - 9.2 to VSS
   * - BN
     - dw_reference to dw_detector, dw_ota and dw_comparator
     - 190
     - Metal2
     - 14.6 to VSS
   * - BP
     - dw_reference to dw_ota and dw_threshold, over VBAT
     - 160
     - Metal2
     - 20 to VBAT

`cells/dw_analog.spice` carries these loads. VREF keeps its earlier estimate
of 20 fF, because its route to dw_threshold and dw_comparator is not planned
here.

READY enters dw_feedback at its lower left corner and runs there outside the
VREF ring of dummy capacitors. In the plan it stays more than 30 um from the
INN and INP wires and never crosses them. DETN and DETP cross the short drops
of INN and INP in the channel on another layer, which couples each input by
about 10 aF to a detector output and is left out of the loads.
