junctionref trim span at the held operating point

.include $ROOT/benches/held_loop.spice

.control
set num_threads=1

* close the loop at mid code
set plot_before = $curplot
op
strcmp stale $curplot $plot_before
if $stale = 0
  echo "error: the closed-loop op gave no result"
  quit 1
end
let pg_closed = v(pg)
let vdd_level = v(vdd)
print v(pg) v(x) v(y) v(drain_a) v(drain_b) v(tail)

* Keep the levels as variables, since each later op makes a plot of its own
* where these vectors are out of reach.
set pg_level = "$&pg_closed"
set vdd_text = "$&vdd_level"

* hold pg, then set hold and short
alter vpg dc = $pg_level
alter rpg resistance = 1
alter vhold dc = $vdd_text
alter vshort dc = $vdd_text

* null the input at each code
alter evin gain = 1000
foreach code 32 0 63

  * set the code
  foreach bit 0 1 2 3 4 5
    let level = $vdd_text * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim$bit dc = $&level
  end

  * find the null
  set plot_before = $curplot
  op
  strcmp stale $curplot $plot_before
  if $stale = 0
    echo "error: the op at code $code gave no result"
    quit 1
  end
  let vin = v(gate_a) - v(gate_a_amp)
  let miss = abs(v(amp_out) - v(pg))
  let vin_mv = vin * 1e3
  print v(amp_out) v(pg) v(drain_a) v(drain_b)

  * reject a null that did not settle
  * A true null leaves amp_out within vin/1000 of pg. A larger miss means that
  * amp_out never crosses pg, so the code is out of the amplifier's reach.
  if miss > 100u
    echo "error: amp_out misses the held pg by $&miss V at code $code, so there is no crossing"
    quit 1
  end
  if abs(vin) > 60m
    echo "error: the null at code $code lies at $&vin_mv mV, beyond 60 mV"
    quit 1
  end
  set vin_$code = "$&vin_mv"
end

* take the smaller span from mid code
* An unset null reads as zero in an expression, so check each one first.
if $?vin_0 = 0
  echo "error: no null at code 0"
  quit 1
end
if $?vin_32 = 0
  echo "error: no null at code 32"
  quit 1
end
if $?vin_63 = 0
  echo "error: no null at code 63"
  quit 1
end
echo "vin_0_mv = $vin_0"
echo "vin_32_mv = $vin_32"
echo "vin_63_mv = $vin_63"
let span_low = abs($vin_0 - $vin_32)
let span_high = abs($vin_63 - $vin_32)
let range_mv = span_low
if span_high < span_low
  let range_mv = span_high
end
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
echo "range_mv = $&range_mv"
rusage time
.endc
.end
