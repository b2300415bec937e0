bulk_pair drain current against well voltage
.include models.spice
.include bulk_pair.spice

* BIAS
VS s 0 0.76
VG vg 0 0.40
VWA wa 0 0.38
VWB wb 0 0.38
VDA da 0 0.30
VDB db 0 0.30

XDUT da vg s wa db wb 0 bulk_pair

.control
set num_threads=1

* GATE BIAS FOR 3 UA PER DEVICE AT 27 C
option temp=27
dc VG 0 0.76 1m
meas dc vg_bias find v(vg) when i(vda)=3u
alter VG dc = $&vg_bias
op
let ida_bias = i(vda)
let idb_bias = i(vdb)
let iwa_bias = -i(vwa)
print ida_bias idb_bias iwa_bias

* WELL SWEEP AT THE TEMPERATURE EXTREMES
foreach celsius -40 85
  if $celsius < 0
    set tag = cold
  else
    set tag = hot
  end
  option temp=$celsius
  dc VWA 0.20 0.60 0.05
  let k = 0
  while k < length(v(wa))
    let mv = 200 + 50*k
    let ida = i(vda)[k]
    let idb = i(vdb)[k]
    let iwa = -i(vwa)[k]
    echo "ida_{$tag}_wa$&mv = $&ida"
    echo "idb_{$tag}_wa$&mv = $&idb"
    echo "iwa_{$tag}_wa$&mv = $&iwa"
    let k = k + 1
  end
end
.endc
.end
