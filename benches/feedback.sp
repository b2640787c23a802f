* kahu feedback: Mf's saturation current with exactly 10 nA into the replica

XFEEDBACK in out vref irep 0 kahu_feedback

* The cell has no supply pin. The replica feed hangs from VDD as it does in
* kahu_bias, which an ideal source makes exact at every corner.
VDD vdd 0 {vdd}
IREPLICA vdd irep 10n

VREF vref 0 0.3
VIN in 0 0.3
VOUT out in 0.2

.save i(vout) v(irep)

.control
set num_threads=1

* a failed operating point leaves the sentinels, which the checks below refuse
let isat = -1
let gate = -1
op
let isat = -i(vout)*1e9
let gate = v(irep)

if isat > 0 and gate > 0.3
  echo "replica gate at $&gate V, Mf carries $&isat nA"
else
  echo "Error: no operating point with the replica biased"
  quit 1
end
echo "isat_na = $&isat"
.endc

.end
