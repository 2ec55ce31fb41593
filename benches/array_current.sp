array_current: current from VDD and the header drop with each row's farthest ring running

* selected row, 0 ALLN (ring 0), 1 ALLP (ring 8), 2 1N4C (ring 16), 3 1P4C (ring 40)
.param row=0

* VDD carries the header with everything on VDDA, array_mux and the slicer. The logic's buffers are on
* VLOGIC. The composition has no strap resistance, so the drop is the header's own.
.include $ROOT/benches/array_rows.inc

* controls in the order of the array's logic, with VDDA up from the start
* Row and column rise at 1 ns, clear is released at 6 ns, once a selection edge has passed the
* slicer, and run rises at 7 ns.
vpower power_src 0 {vdd}
vrow0 row0_src 0 pwl(0 0 1n 0 1.05n {row==0 ? vdd : 0})
vrow1 row1_src 0 pwl(0 0 1n 0 1.05n {row==1 ? vdd : 0})
vrow2 row2_src 0 pwl(0 0 1n 0 1.05n {row==2 ? vdd : 0})
vrow3 row3_src 0 pwl(0 0 1n 0 1.05n {row==3 ? vdd : 0})
vcolumn0 column0_src 0 pwl(0 0 1n 0 1.05n {vdd})
vclear clear_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vrun run_src 0 pwl(0 0 7n 0 7.05n {vdd})

.control
save v(vdd) v(vdda) i(vdd) i(vheader) v(tap0) v(tap8) v(tap16) v(tap40)
foreach index 0 1 2 3
  alterparam row = $index
  reset

  * Each run holds three tap rises with a margin at the ring's slowest corner or crossing: ring_allp
  * near 51 MHz at ss_cold, whose tap idles high, ring_single_p near 98 MHz and ring_single near 157 MHz
  * at slow_hot.
  if $index = 0
    set ring = 0
    tran 20p 84n
  end
  if $index = 1
    set ring = 8
    tran 20p 84n
  end
  if $index = 2
    set ring = 16
    tran 20p 34n
  end
  if $index = 3
    set ring = 40
    tran 20p 49n
  end

  * averaged over the ring's second whole period, with VDDA settled
  * A failed measure keeps its old value, so each starts from one it cannot take.
  let half = v(vdd)[0] / 2
  let second_rise = -1
  let third_rise = -1
  meas tran second_rise when v(tap$ring)=$&half rise=2
  meas tran third_rise when v(tap$ring)=$&half rise=3
  if second_rise < 0 | third_rise < 0
    echo "error: ring $ring did not run"
    quit 1
  end
  let supply_current = 1
  let header_current = -1
  let vdda_mean = -1
  meas tran supply_current avg i(vdd) from=$&second_rise to=$&third_rise
  meas tran header_current avg i(vheader) from=$&second_rise to=$&third_rise
  meas tran vdda_mean avg v(vdda) from=$&second_rise to=$&third_rise
  if supply_current > 0 | header_current < 0 | vdda_mean < 0
    echo "error: no current or no VDDA with ring $ring running"
    quit 1
  end

  let ring_mhz = 1 / (third_rise - second_rise) / 1e6
  let active_ua = -supply_current * 1e6
  let header_ua = header_current * 1e6
  let header_drop_mv = (v(vdd)[0] - vdda_mean) * 1e3
  echo "* ring $ring"
  echo "ring_mhz = $&ring_mhz"
  echo "active_ua = $&active_ua"
  echo "header_ua = $&header_ua"
  echo "header_drop_mv = $&header_drop_mv"
end
.endc
.end
