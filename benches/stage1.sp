* kahu stage1: input-referred noise density at 160 kHz of the drawn first stage
.include $ROOT/circuits/kahu_bias.spice
.include $ROOT/circuits/kahu_stage2.spice
.include $ROOT/circuits/kahu_follower.spice

VDD vdd 0 {vdd}
IBIAS ibias 0 10u
RBIAS ibias 0 10Meg
VRST rst 0 0
* the replica feed is not part of this path, so a source takes its 10 nA
VREPLICA irep 0 0.5

XBIAS vdd 0 ibias rst vref vbp vbn vbnc vbpc vbnf irep kahu_bias
XSTAGE1 vdd 0 inp inn stage1 vbp vbpc vbn vbnc kahu_stage1
XSTAGE2 vdd 0 stage1 stage2 ibias kahu_stage2
XFOLLOW vdd 0 stage2 out vbnf kahu_follower
CLOAD out 0 1p

VREF vref 0 0.3
RREF vref inn 100

* The inductor closes the loop at DC only, so INP settles at the follower
* output and the stage runs open loop in the noise sweep. The source reaches
* INP through the large capacitor.
LHOLD out inp 1e9
CSIGNAL drive inp 1
VSIG drive 0 dc 0 ac 1

.control
set num_threads=1

* operating point held by the DC loop
op
let held = v(out)
if held > 0.2 and held < 0.4
  echo "follower output at $&held V"
else
  echo "Error: the DC loop does not hold OUT near the 0.3 V reference"
  quit 1
end

* The sweep has a point on 160 kHz, so the interpolation below only guards
* against rounding. A failed sweep leaves the sentinel, which the check below
* refuses.
noise v(out) vsig dec 20 1.6k 16meg
setplot noise1
let target = 160e3
let density = -1
let spectrum = inoise_spectrum
let points = length(frequency)
let index = 0
while index < points - 1
  if frequency[index] <= target and frequency[index + 1] >= target
    let weight = ln(target/frequency[index])/ln(frequency[index + 1]/frequency[index])
    let density = exp((1 - weight)*ln(spectrum[index]) + weight*ln(spectrum[index + 1]))*1e9
  end
  let index = index + 1
end
if density > 0 and density < 1000
  echo "input-referred noise at 160 kHz $&density nV/rtHz"
else
  echo "Error: no input-referred noise at 160 kHz"
  quit 1
end
echo "noise_nv_rthz = $&density"
.endc

.end
