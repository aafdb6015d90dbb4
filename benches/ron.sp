* Switch on-resistance sweep
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VA a 0 0.4
VB b 0 0.4
Xwide a wb en enb vdd 0 tgate_wide
VW wb b 0
Xnarrow a nb en enb vdd 0 tgate_narrow
VN nb b 0

.control
set num_threads=1

* sweep the level with 1 mV across each gate
let ron_wide = 0
let ron_narrow = 0
let level = 0.10
while level < 0.705
  alter VA dc = level + 0.001
  alter VB dc = level
  op
  let rw = 0.001 / abs(i(VW))
  if rw > ron_wide
    let ron_wide = rw
  end
  if level > 0.295
    let rn = 0.001 / abs(i(VN))
    if rn > ron_narrow
      let ron_narrow = rn
    end
  end
  let level = level + 0.05
end
echo "ron_wide_ohm = $&ron_wide"
echo "ron_narrow_ohm = $&ron_narrow"
.endc
.end
