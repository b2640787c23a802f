* kahu supply: VDD-to-OUT gain from 10 kHz to 1 MHz
.include $ROOT/circuits/kahu_csa.spice
.include $ROOT/benches/kahu_env.spice
.include $ROOT/benches/kahu_dut.spice
.include $ROOT/benches/kahu_pins.spice

CDET in vref 10p

.save v(out)

.control
set num_threads=1

* The whole supply carries the ripple, the pin drivers' outputs included.
alter vdd ac = 1
ac dec 20 10k 1meg
let gain = mag(v(out))
let points = length(gain)
if points < 41
  echo "Error: the sweep has $&points points"
  quit 1
end
let worst = vecmax(gain)
let index = 0
let at = 0
while index < points
  if gain[index] = worst
    let at = frequency[index]
  end
  let index = index + 1
end
echo "largest gain $&worst V/V at $&at Hz"
echo "rejection_vv = $&worst"
.endc
.end
