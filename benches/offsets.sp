* BEICOR offsets: systematic input offsets of A1, A2, A3 and the buffer at three temperatures

.include ../spice/beicor.spice
.options method=gear reltol=1e-4 rshunt=1e14

* supply through 1 ohm
vsup vdd_drive 0 dc {vdd}
rsup vdd_drive vdd 1

* pins through 10 kohm, code 16, 0.50 V range
rrange range vdd 10k
rt4 t4 vdd 10k
rt3 t3 0 10k
rt2 t2 0 10k
rt1 t1 0 10k
rt0 t0 0 10k

xdut vdd 0 vref range t4 t3 t2 t1 t0 beicor

* load
rload vref 0 1meg
cload vref 0 10p

* temperature readout, not connected to the reference
btemp temp_c 0 v=temper

.control
* Every point tries Newton and gmin stepping before its own 10 us supply ramp: the ramp alone
* stopped with 'timestep too small' at -20 C on the tt models.
optran 1 1 0 200n 300u 10u
let point = 0
while point < 3
  if point = 1
    option temp=-20
  end
  if point = 2
    option temp=100
  end
  op
  let temp_now = v(temp_c)
  let core_ua = -i(vsup) * 1e6
  let vref_v = v(vref)
  let string_v = v(xdut.xcore.b) - v(xdut.xcore.bot)
  let released = v(xdut.released) gt 0.9 * v(vdd)
  echo "op_temp_c = $&temp_now"
  echo "op_core_ua = $&core_ua"
  echo "op_vref_v = $&vref_v"
  echo "op_string_v = $&string_v"
  echo "op_released = $&released"

  * the start-up still pulling a line, the low-current state or a false solution gives no offsets
  if (released = 0) | (core_ua < 1) | (string_v < 0.03) | (abs(vref_v / 0.5 - 1) > 0.1)
    echo "Error: offsets: no working operating point at $&temp_now C"
    quit 1
  end

  let a1_mv = (v(xdut.xcore.tap) - v(xdut.xcore.a_sense)) * 1e3
  let a2_mv = (v(xdut.xcore.c3) - v(xdut.xcore.e)) * 1e3
  let a3_mv = (v(xdut.xcore.c3) - v(xdut.xcore.e_nl)) * 1e3
  let buffer_mv = (v(vref) - v(xdut.sense)) * 1e3
  echo "a1_offset_mv = $&a1_mv"
  echo "a2_offset_mv = $&a2_mv"
  echo "a3_offset_mv = $&a3_mv"
  echo "buffer_offset_mv = $&buffer_mv"
  let point = point + 1
end
.endc
.end
