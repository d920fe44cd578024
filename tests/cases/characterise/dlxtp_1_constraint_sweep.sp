* ecrow__dlxtp_1 setup and hold sweep, D rising against GATE falling, tt, 3.3 V, 25 C

* Read the models, the netlist under test and the offsets to step
* offsets.spice sets two single offsets (probe_found and probe_past), sweep_start and sweep_count, the 2 ps steps
* from sweep_start, and the mode: 1 for setup, where D rises the offset before GATE falls, and 0 for hold, where D
* rises the offset after it.
.include models.spice
.include dut.spice
.include offsets.spice

.temp 25

* Power the latch
VPWR VPWR 0 3.3
VGND VGND 0 0

* Close GATE at 3 ns and move D by the offset, each a 0.5 ns ramp (slew 0.3 ns)
* The operating point has GATE high and D low, so the latch starts transparent with Q low.
.param offset=2.5n
.param sign=1
VGATE GATE 0 PWL(0 3.3 2.75n 3.3 3.25n 0)
VD D 0 PWL(0 0 {3n-sign*offset-0.25n} 0 {3n-sign*offset+0.25n} 3.3)
XDUT D GATE Q VGND VPWR ecrow__dlxtp_1
CLOAD Q 0 0.5f

.control
* Measure the reference with D 2.5 ns ahead of the closing edge
alterparam offset = 2.5e-9
alterparam sign = 1
reset
tran 2p 8n 0 2p
meas tran cross WHEN v(q)=1.65 RISE=LAST
meas tran moved WHEN v(d)=1.65 RISE=1
echo reference $&cross $&moved
destroy all

* Run the two single offsets (n -2 and -1), then step the offset, printing n, the offset, the last rising crossing
* of Q, the crossing of D, the highest Q and the last Q
if mode = 1
  alterparam sign = 1
else
  alterparam sign = -1
end
let n = -2
while n lt sweep_count
  if n eq -2
    let x = probe_found
  else
    if n eq -1
      let x = probe_past
    else
      let x = sweep_start + n * 2e-12
    end
  end
  alterparam offset = $&x
  reset
  tran 2p 8n 0 2p
  let cross = -1
  meas tran cross WHEN v(q)=1.65 RISE=LAST
  meas tran moved WHEN v(d)=1.65 RISE=1
  let top = vecmax(v(q))
  let ending = v(q)[length(time)-1]
  echo point $&n $&x $&cross $&moved $&top $&ending
  destroy all
  let n = n + 1
end
.endc
.end
