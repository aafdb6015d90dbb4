OTA1 DC gain in the integrating phase, for the drawn first integrator
* The same loop as the ota1 deck, run in the integrating phase p2 only: the drawn-block
* configuration judges OTA1's gain on its extracted netlist, and the hold phase, margins and
* common modes are judged by the ota1 deck of the whole modulator's configuration.

.control
set bench = ota1
set configs = 1
.endc

.include $ROOT/benches/ota1_load.inc
.include $ROOT/benches/ota_loop.inc
.end
