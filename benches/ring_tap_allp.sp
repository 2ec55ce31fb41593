ring_tap_allp: ring_allp enabled from the disabled state, tap pulses into the selector

.param ring=1
.include $ROOT/analog/selector.spice

* ring, trap pair joined as in the core
xring en tap trap trap VDD VSS ring_allp
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xring.sync_master)=0 v(xring.en_sync)=0

* selector on this ring, the other inputs where idle rings leave them
xselector VSS tap VSS sel0 sel1 sel2 selected VDD VSS selector

* wires to the selector and beyond, as in the core
.include $ROOT/benches/wire_load.inc
xwires VSS tap VSS selected VSS VSS wire_load

.include $ROOT/benches/ring_tap.inc
.end
