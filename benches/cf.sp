* kahu cf: IN-to-OUT capacitance at every trim code against the kit's MIM law

XCF in out b0 b1 b2 kahu_cf

* IN carries the test signal. OUT and every trim plate sit on VREF through their
* own sources, so one AC run gives each plate's current, and a code adds the
* currents of the plates that its set bits join to OUT.
VREF vref 0 0.3
VIN in vref 0 ac 1
VOUT out vref 0
VB0 b0 vref 0
VB1 b1 vref 0
VB2 b2 vref 0

* The cell is passive and has no supply pin. VDD feeds nothing and only keeps
* the corner's supply in the deck, as in every bench.
VDD vdd 0 {vdd}

* the corner's MIM law: capacitance per area in fF/um2 and edge growth in um
.csparam cap_per_area = {sw_cap_mim_ca*1e15}
.csparam edge_growth = {sw_cap_mim_dw*1e6}

.save i(vout) i(vb0) i(vb1) i(vb2)

.control
set num_threads=1

* drawn unit side in um and units a plate, as in circuits/kahu_cf.spice
let side = 2.09
let units_main = 16
let units_b0 = 1
let units_b1 = 2
let units_b2 = 4

let law_unit = cap_per_area*(side + edge_growth)*(side + edge_growth)
let law_main = units_main*law_unit
let law_b0 = units_b0*law_unit
let law_b1 = units_b1*law_unit
let law_b2 = units_b2*law_unit
if law_main > 0 and law_b0 > 0 and law_b1 > 0 and law_b2 > 0
  echo "law: main $&law_main fF, trim $&law_b0 $&law_b1 $&law_b2 fF"
else
  echo "Error: the kit's MIM parameters give no capacitance"
  quit 1
end

* A vector that cannot be read keeps its sentinel, which the check refuses.
let signal_frequency = 1e6
let c_main = -1
let c_b0 = -1
let c_b1 = -1
let c_b2 = -1
ac lin 1 $&signal_frequency $&signal_frequency
let c_main = imag(i(vout))/(2*pi*signal_frequency)*1e15
let c_b0 = imag(i(vb0))/(2*pi*signal_frequency)*1e15
let c_b1 = imag(i(vb1))/(2*pi*signal_frequency)*1e15
let c_b2 = imag(i(vb2))/(2*pi*signal_frequency)*1e15
if c_main > 0 and c_b0 > 0 and c_b1 > 0 and c_b2 > 0
  echo "measured: main $&c_main fF, trim $&c_b0 $&c_b1 $&c_b2 fF"
else
  echo "Error: a plate shows no capacitance to IN"
  quit 1
end

let worst = 0
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let measured = c_main + bit0*c_b0 + bit1*c_b1 + bit2*c_b2
  let law = law_main + bit0*law_b0 + bit1*law_b1 + bit2*law_b2
  let error = 100*abs(measured/law - 1)
  echo "code $&code: $&measured fF against $&law fF, off by $&error %"
  if error > worst
    let worst = error
  end
  let code = code + 1
end
echo "error_pct = $&worst"
.endc

.end
