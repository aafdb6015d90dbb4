OTA2 loop gain, phase margin and DC gain in both integrator phases
* The circuit around the OTA and the analyses are in ota_loop.inc, shared with the ota1 deck.

* second integrator: Cs2 = Ci2 = 0.4 pF, DAC source at 0.6 V
* In p1 each output drives two adders' x2 inputs, 4 units of 200 fF each.
.param ci=0.4p cs=0.4p cm_load=1.6p vdac=0.6

* x2 swings wider than x1, so the gain is also judged over +-0.45 V
.control
set bench = ota2
set wide = 0.45
set wide_figure = dc_gain_045_db
.endc

Xota VDDOTA 0 GATEP GATEN OUTP OUTN VCMO P1 P1B P2 P2B VBP VBPC VBNC VBN ota2

.include $ROOT/benches/ota_loop.inc
.end
