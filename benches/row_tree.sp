row_tree: the farthest tile of each row at 350 MHz through the row wire and the tree, then the row at rest

* trees under test, each on a supply of its own so that its current is read alone
* The farthest tile drives in0, which sits next to the rail in every gate on its path and has the
* longest second-level track, so it is the slowest input of each tree.
.include $ROOT/analog/row_tree_8.spice
.include $ROOT/analog/row_tree_24.spice
xtree8 far8 high high high high high high high out8 VDDA8 VSS row_tree_8
xtree24 far24 high high high high high high high high high high high high high high high high high high high
+ high high high high out24 VDDA24 VSS row_tree_24
vtree8 VDDA8 0 {vdd}
vtree24 VDDA24 0 {vdd}

* farthest tile, selected and running, each on the tile supply
* en carries ring_single's enable NAND, a 1.5 um nMOS and a 1.5 um pMOS gate.
.include $ROOT/analog/tile_gate.spice
xtile8 row column run tap8 en8 gated8 VTILE VSS tile_gate
xtile24 row column run tap24 en24 gated24 VTILE VSS tile_gate
xen8_n VSS en8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xen8_p VTILE en8 VTILE VTILE sg13_lv_pmos w=1.5u l=0.13u
xen24_n VSS en24 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xen24_p VTILE en24 VTILE VTILE sg13_lv_pmos w=1.5u l=0.13u
vtile VTILE 0 {vdd}

* row wire, 220 um of 0.2 um Metal2 between neighbours, 35 fF and 100 Ohm as a pi
cw8a gated8 VSS 17.5f
rw8 gated8 far8 100
cw8b far8 VSS 17.5f
cw24a gated24 VSS 17.5f
rw24 gated24 far24 100
cw24b far24 VSS 17.5f

* out, 20 um of wire to array_mux, powered, the other rows idle low
.include $ROOT/analog/array_mux.spice
cout8 out8 VSS 3.2f
cout24 out24 VSS 3.2f
xmux8 out8 VSS VSS VSS VDD mux8 VDD VSS array_mux
xmux24 VSS VSS out24 VSS VDD mux24 VDD VSS array_mux
cmux8 mux8 VSS 6.21f
cmux24 mux24 VSS 6.21f

* supplies, and the other inputs high as unselected tiles hold them
vdd VDD 0 {vdd}
vss VSS 0 0
vhigh high 0 {vdd}

* Row rises at 1 ns and run at 2 ns, before the tap, and column is held high. The tap stands for the
* fastest ring (ring_single at ff_hot runs near 300 MHz, extracted): 350 MHz, 1.38 ns high, 50 ps edges,
* six periods through a kit buffer for each tile, then low, so that every input of both trees is high
* from 20 ns.
vrow row_src 0 pwl(0 0 1n 0 1.05n {vdd})
vrun run_src 0 pwl(0 0 2n 0 2.05n {vdd})
vtap tap_src 0 pulse(0 {vdd} 3n 50p 50p 1.38n 2.86n 6)
xrowbuf row row_src VDD VSS sg13g2_buf_1
xrunbuf run run_src VDD VSS sg13g2_buf_1
xtapbuf8 tap8 tap_src VTAP VSS sg13g2_buf_1
xtapbuf24 tap24 tap_src VTAP VSS sg13g2_buf_1
vtapsupply VTAP 0 {vdd}
vcolumn column 0 {vdd}

* 10 ps steps over the edges; the last 5 ns are the trees at rest
.tran 10p 30n

.control
save v(vdd) v(tap8) v(tap24) v(out8) v(out24) i(vtree8) i(vtree24)
run

set wr_singlescale
set wr_vecnames
wrdata out_8.dat v(vdd) v(out8)
wrdata out_24.dat v(vdd) v(out24)

* rise and fall delays from the tap to out on the fourth and fifth periods
* A failed measure keeps its old value, so each starts from one it cannot take.
let half = v(vdd)[0] / 2
foreach tree 8 24
  let rise4 = -1
  let rise5 = -1
  let fall4 = -1
  let fall5 = -1
  let rest = 1
  meas tran rise4 trig v(tap$tree) val=$&half rise=4 targ v(out$tree) val=$&half rise=4
  meas tran rise5 trig v(tap$tree) val=$&half rise=5 targ v(out$tree) val=$&half rise=5
  meas tran fall4 trig v(tap$tree) val=$&half fall=4 targ v(out$tree) val=$&half fall=4
  meas tran fall5 trig v(tap$tree) val=$&half fall=5 targ v(out$tree) val=$&half fall=5
  meas tran rest avg i(vtree$tree) from=25n to=30n
  if rise4 le 0 | rise5 le 0 | fall4 le 0 | fall5 le 0 | rest gt 0
    echo "error: row_tree_$tree did not pass the tap"
    quit 1
  end
  let skew4 = abs(rise4 - fall4)
  let skew5 = abs(rise5 - fall5)
  let skew_ps = 1e12 * max(skew4, skew5)
  let rise_ps = 1e12 * max(rise4, rise5)
  let fall_ps = 1e12 * max(fall4, fall5)
  let idle_na = -rest * 1e9
  echo "* row_tree_$tree"
  echo "rise_delay_ps = $&rise_ps"
  echo "fall_delay_ps = $&fall_ps"
  echo "skew_ps = $&skew_ps"
  echo "idle_na = $&idle_na"
end
.endc
.end
