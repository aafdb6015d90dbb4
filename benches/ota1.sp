OTA1 loop gain, phase margin and DC gain in both integrator phases
* The loads around OTA1 are in ota1_load.inc and the analyses in ota_loop.inc, shared with the
* ota2 deck.

.control
set bench = ota1
.endc

.include $ROOT/benches/ota1_load.inc
.include $ROOT/benches/ota_loop.inc
.end
