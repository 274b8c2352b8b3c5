* supply current of the cells with no logic
xtap vdd_tap 0 yadek_tap_1
xfill vdd_fill 0 yadek_fill_1
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}

.control
op
let tap = abs(i(vtap)) * 1e12
let fill = abs(i(vfill)) * 1e12
echo "tap_pa = $&tap"
echo "fill_pa = $&fill"
.endc
.end
