frontend ladder: tap voltages and total resistance

vrefp refp_source 0 1.45
vrefn refn_source 0 0.95
rrefp refp_source refp 10
rrefn refn_source refn 10
xladder refp refn tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 0 lace_ladder

.control
op
let span = v(refp) - v(refn)
let ladder_ohm = span / -i(vrefp)
let end_drop_mv = 1e3 * (1.45 - v(refp))
print ladder_ohm end_drop_mv

* tap error against the ideal division of the ladder's own terminals
set worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let error = 1e3 * (v(tap$k) - v(refn) - (2 * $k - 1) / 32 * span)
  let tap_mv = 1e3 * v(tap$k)
  echo "tap{$k}_mv = $&tap_mv"
  if abs(error) > $worst
    let magnitude = abs(error)
    set worst = "$&magnitude"
  end
end
echo "tap_error_max_mv = $worst"
.endc
.end
