.control
* DETECTOR LEVEL
* v(level_p) - v(level_n) averaged from level_on_from to level_on_to, less its average from
* level_off_from to level_off_to, in mV. Each window must span many carrier cycles so the ripple
* averages out. Each average starts at 1 kV, which no node gives, so a failed measure prints nothing.
let level_diff = v($level_p) - v($level_n)
let level_off = 1e3
let level_on = 1e3
meas tran level_off avg level_diff from=$&level_off_from to=$&level_off_to
meas tran level_on avg level_diff from=$&level_on_from to=$&level_on_to
let level_last = time[length(time) - 1]
if (abs(level_off) lt 1) and (abs(level_on) lt 1) and (level_last ge level_on_to)
  let level_figure = 1e3*(level_on - level_off)
  echo "$level_name = $&level_figure"
end
.endc
