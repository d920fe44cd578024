* ecrow__dlxtp_1 high pulse width sweep, Q falling, tt, 3.3 V, 25 C

* Read the models, the netlist under test and the widths to step
* offsets.spice sets two single widths (probe_found and probe_past), sweep_start and sweep_count, the 2 ps steps
* from sweep_start.
.include models.spice
.include dut.spice
.include offsets.spice

.temp 25

* Power the latch
VPWR VPWR 0 3.3
VGND VGND 0 0

* Store 1 with a first wide GATE pulse while D is high, drop D, then open GATE at 4 ns for the width under test
* The GATE edges are ramps of 1/30 ns (slew 0.02 ns), and the width runs between their 50 % points. The operating
* point has GATE low, so the first pulse sets the stored value.
.param ramp={0.02n/0.6}
.param width=2.5n
VGATE GATE 0 PWL(0 0 0.5n 0 {0.5n+ramp} 3.3 2.5n 3.3 {2.5n+ramp} 0 {4n-ramp/2} 0 {4n+ramp/2} 3.3
+ {4n+width-ramp/2} 3.3 {4n+width+ramp/2} 0)
VD D 0 PWL(0 3.3 3n 3.3 3.2n 0)
XDUT D GATE Q VGND VPWR ecrow__dlxtp_1
CLOAD Q 0 0.5f

.control
* Measure the reference with a 2.5 ns pulse
alterparam width = 2.5e-9
reset
tran 2p 10n 0 2p
meas tran cross WHEN v(q)=1.65 FALL=LAST
meas tran opened WHEN v(gate)=1.65 RISE=2
echo reference $&cross $&opened
destroy all

* Run the two single widths (n -2 and -1), then step the width, printing n, the width, the last falling crossing
* of Q, the opening crossing of GATE, the highest Q after 3.5 ns and the last Q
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
  alterparam width = $&x
  reset
  tran 2p 10n 0 2p
  let cross = -1
  meas tran cross WHEN v(q)=1.65 FALL=LAST
  meas tran opened WHEN v(gate)=1.65 RISE=2
  meas tran top MAX v(q) FROM=3.5n TO=10n
  let ending = v(q)[length(time)-1]
  echo point $&n $&x $&cross $&opened $&top $&ending
  destroy all
  let n = n + 1
end
.endc
.end
