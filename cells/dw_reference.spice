* dw_reference
.subckt dw_reference VBAT VSS BN BP VREF READY

* beta multiplier, i_u = n ut ln(8) / r1, about 50 na at tt
XM1 BN BN VSS VSS sg13_hv_nmos w=1u l=4u $ nmos unit of the bias lines
XM2 BP BN SR VSS sg13_hv_nmos w=8u l=4u ng=8 $ k = 8, weak inversion
XR1 SR VSS VSS rhigh w=0.5u l=445u $ 1.45 mohm
XM3 BN BP VBAT VBAT sg13_hv_pmos w=2u l=4u
XM4 BP BP VBAT VBAT sg13_hv_pmos w=2u l=4u $ pmos unit of the bias lines
XCN BN VSS cap_cmim w=26u l=26u $ 1 pf, bias lines follow their rail on supply edges
XCP VBAT BP cap_cmim w=26u l=26u

* start-up
* ms conducts from bp into bn while su is high. su follows the supply ramp through cs and is
* pulled low by msd once bn is up. the leakage of msl holds su high if the core sits at zero
* current with no ramp, and is the only current of the leg once the core runs (pa at tt).
XMS BN SU BP VSS sg13_hv_nmos w=1u l=2u
XMSD SU BN VSS VSS sg13_hv_nmos w=1u l=4u
XMSL SU VBAT VBAT VBAT sg13_hv_pmos w=4u l=0.45u $ wide and short, leaks more than msd when off
XCS VBAT SU cap_cmim w=8u l=8u

* vref = i_u r_g plus vsg of mf: the ptat drop offsets the fall of vsg with temperature
XMG VG BP VBAT VBAT sg13_hv_pmos w=2u l=4u
XRG VG VSS VSS rhigh w=0.5u l=1850u $ 6 mohm, 0.3 v at tt
XMB VREF BP VBAT VBAT sg13_hv_pmos w=8u l=4u $ 4 i_u, follower output resistance under 400 kohm at slow_cold
XMF VSS VG VREF VREF sg13_hv_pmos w=8u l=1u $ n-well on its source, so vsg does not move with vbat
XCR VREF VSS cap_cmim w=40u l=40u $ 2.4 pf

* ready
* rt charges from a small mirror. the first stage is starved to i_u/2 and is cut off once
* ready is high, so the slow crossing draws no crowbar current, and once rt has reached vbat
* the chain draws only that stage's bias, i_u/4.
* ci holds rn at vbat and co holds ready at 0 while the supply ramps. the two leakers give rt
* and rn a defined level, and ready stays low, if the core never starts. a 4u/0.45u leaker on rt
* leaked as much as mr supplies at fast_hot, and rt had a second rest at 0.2 to 0.5 v with ready low.
* rt's leaker takes its gate from the start-up leg's su, which is high while the core does not
* run and rises with every cell ramp until bn is up, so each power-up empties rt, whatever a loss
* of the cell left on it, and the timer runs its whole length from the core's start: a loss
* leaves rt at 0.3 to 0.6 v behind xmv's drain junction, near xmrn's threshold.
XMR RX BP VBAT VBAT sg13_hv_pmos w=0.5u l=18u $ about i_u/18: ready comes once the threshold string and vref have settled
* xmv passes that current only once vbat is a gate-source voltage of its own
* and mr's saturation above vref, the amplifier's input headroom, so a slow
* cell ramp holds the timer until the cell is near its range
XMV RT VREF RX VBAT sg13_hv_pmos w=0.3u l=40u $ long, so that it needs about 0.1 v more than the input pair
XCT RT VSS cap_cmim w=19u l=19u
XMRL RT SU VSS VSS sg13_hv_nmos w=1u l=2u $ on while su is high; off once the core runs, then leaks more than mr with bp at vbat, far less than mr's i_u/18
* the starved stage has a bias of its own: with its gate on bp, rs's swing as
* rn fell reached bp through xmrs's gate overlap and moved vref by 80 uv/us
* in the microseconds before ready, which the stage's hold could not follow
XMRS RS BPR VBAT VBAT sg13_hv_pmos w=2u l=4u
XMRD BPR BPR VBAT VBAT sg13_hv_pmos w=1u l=4u
XMRB BPR BN VSS VSS sg13_hv_nmos w=0.3u l=4.8u $ i_u/4
XMRE RN READY RS VBAT sg13_hv_pmos w=1u l=1u
XMRN RN RT VSS VSS sg13_hv_nmos w=1u l=4u
XCI VBAT RN cap_cmim w=5u l=5u
XMNL RN VBAT VBAT VBAT sg13_hv_pmos w=4u l=0.45u $ off, leaks more than mrn
XMOP R1 RN VBAT VBAT sg13_hv_pmos w=1u l=1u
XMON R1 RN VSS VSS sg13_hv_nmos w=1u l=1u
* while su is high (the core not running, or a cell ramp before bn is up) r1 is held low,
* and so ready: after a short loss rt still holds charge on the ramp back, and ready
* followed its reservoir vbf to 0.78 v until xmrl had emptied rt
XMRQ R1 SU VSS VSS sg13_hv_nmos w=1u l=1u $ beats xmop's 1u/1u pmos; off with su at 0 v once the core runs

* ready buffer, for an edge of about 2 ns: on an edge of tens to hundreds of
* nanoseconds the hold switches in dw_feedback leave unequal charge on inn and
* inp, up to 0.5 mV at amp.
* the last stage runs from vbf, vbat through 2 mohm into 2 pf: its edge comes
* from the 2 pf reservoir in 2 ns (ready dips to 2.46 v and recovers at tt),
* while a vbat ripple edge reaches ready only through the 4 us filter. the
* hold switches couple ready into amp through their gate-to-well capacitance,
* and with ready on vbat that put 2 ns ripple edges on amp (about 6 mv with
* 2 um switches).
* xmre takes ready, so that the benches' hold of ready for the operating point
* also opens the start-up latch (rn, r1, xmre); taking r1, it left that latch
* free and the operating point of the trim trials failed at some codes. with the
* last stage on vbf, ready's edge no longer kicks rn back through xmre.
XMP2 R2 R1 VBAT VBAT sg13_hv_pmos w=1u l=0.45u
XMN2 R2 R1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XRF VBAT VBF VSS rhigh w=0.5u l=614u $ 2 mohm, carries no static current
XCF VBF VSS cap_cmim w=37u l=37u $ 2 pf, 50 times the load of ready; 1 pf left 0.118 mv of hold shift at fast_hot
XMP3 READY R2 VBF VBF sg13_hv_pmos w=4u l=0.45u
XMN3 READY R2 VSS VSS sg13_hv_nmos w=2u l=0.45u
XCO READY VSS cap_cmim w=5u l=5u
.ends dw_reference
