tile_gate: the gated tap into the row wire at 350 MHz, held while deselected, and the tile at rest

* selected phase (0), or at rest with the tap low as ring_single leaves it (1) or high as ring_single_p does (2)
.param phase=0
.param active={phase == 0 ? 1 : 0}
.param tap_rest={phase == 2 ? vdd : 0}

* tile under test, on a supply of its own so that its current is read alone
xtile row column run tap en gated VDDA VSS tile_gate
vtile VDDA 0 {vdd}

* en drives ring_single's enable NAND, a 1.5 um nMOS and a 1.5 um pMOS gate, the largest enable load
* of the four ring types (ring_single_p's is the same)
xen_n VSS en VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xen_p VDD en VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* row wire from the farthest tile, 220 um of 0.2 um Metal2 between neighbours, 35 fF and 100 Ohm as a pi
cwire_near gated VSS 17.5f
rwire gated far 100
cwire_far far VSS 17.5f

* row tree, the farthest tile on in0, its slowest input, and the other inputs high as unselected tiles hold
* them
.include $ROOT/analog/row_tree_24.spice
xtree far VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ out VDD VSS row_tree_24

* array_mux behind 20 um of wire, powered, the other rows idle low
* Nothing past it reaches gated, so its output carries only the core's selected wire.
.include $ROOT/analog/array_mux.spice
cout out VSS 3.2f
xmux VSS VSS out VSS VDD mux_out VDD VSS array_mux
cmux mux_out VSS 6.21f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* controls through kit buffers
* Row and column rise at 1 ns and run at 2 ns. Row falls at 26.2 ns, in the tap's eighth low phase, so the
* last selected pulse is whole. Column falls at 37 ns and row rises again at 37.5 ns, so that row and column
* are never high together while the tap toggles deselected.
vrow row_src 0 pwl(0 0 1n 0 1.05n {active*vdd} 26.2n {active*vdd} 26.25n 0 37.5n 0 37.55n {active*vdd})
vcolumn column_src 0 pwl(0 0 1n 0 1.05n {active*vdd} 37n {active*vdd} 37.05n 0)
vrun run_src 0 pwl(0 0 2n 0 2.05n {active*vdd})
xrowbuf row row_src VDD VSS sg13g2_buf_1
xcolumnbuf column column_src VDD VSS sg13g2_buf_1
xrunbuf run run_src VDD VSS sg13g2_buf_1

* The tap stands for the fastest ring (ring_single at ff_hot runs near 300 MHz, extracted): 350 MHz,
* 1.38 ns high, 50 ps edges, through a kit buffer. At rest it holds the ring's idle level.
vtap tap_src 0 pulse({active ? 0 : tap_rest} {active ? vdd : tap_rest} 4n 50p 50p 1.38n 2.86n)
xtapbuf tap tap_src VDD VSS sg13g2_buf_1

.tran 10p 48n

.control
save v(vdda) v(gated) v(tap) v(en) v(mid) i(vtile)
run

* A failed measure keeps its old value, so each starts from one it cannot take.
let half = v(mid)[0]
let supply = 2 * half
let fall_delay = -1
let rise_delay = -1
let en_low = -1
let en_high = -1
let hold_low = -1
meas tran fall_delay trig v(tap) val=$&half rise=3 targ v(gated) val=$&half fall=3
meas tran rise_delay trig v(tap) val=$&half fall=3 targ v(gated) val=$&half rise=3
meas tran en_low min v(en) from=5n to=26n
meas tran en_high max v(en) from=27n to=48n
meas tran hold_low min v(gated) from=27n to=48n
if fall_delay < 0 | rise_delay < 0 | en_low < 0 | en_high < 0 | hold_low < 0
  echo "error: a measure of the selected or held tile failed"
  quit 1
end

let gated_fall_ps = fall_delay * 1e12
let gated_rise_ps = rise_delay * 1e12
let en_level = en_low / supply
let en_off = en_high / supply
let gated_hold = hold_low / supply
echo "gated_fall_ps = $&gated_fall_ps"
echo "gated_rise_ps = $&gated_rise_ps"
echo "en_level = $&en_level"
echo "en_off = $&en_off"
echo "gated_hold = $&gated_hold"
set wr_singlescale
set wr_vecnames
wrdata gated.dat v(vdda) v(gated)

* at rest, both tap levels
* The inputs do not move, so long steps settle the stack nodes cheaply.
foreach level 1 2
  alterparam phase = $level
  reset
  tran 1n 300n
  let rest_current = 1
  meas tran rest_current avg i(vtile) from=200n to=300n
  if rest_current > 0
    echo "error: the tile at rest returned current to its supply"
    quit 1
  end
  let rest_na = -rest_current * 1e9
  if $level = 1
    echo "rest_tap_low_na = $&rest_na"
  else
    echo "rest_tap_high_na = $&rest_na"
  end
end
.endc
.end
