.control
* SETTLING
* The nodes settle_p and settle_n and their difference, each at settle_from against its own
* value at settle_to. A difference alone cannot fail in a run without mismatch, because matched
* halves move together however slowly they settle. Each reading starts at 1 kV, which no node
* gives, so a failed measure prints nothing.
let settle_p_from = 1e3
let settle_p_to = 1e3
let settle_n_from = 1e3
let settle_n_to = 1e3
meas tran settle_p_from find v($settle_p) at=$&settle_from
meas tran settle_p_to find v($settle_p) at=$&settle_to
meas tran settle_n_from find v($settle_n) at=$&settle_from
meas tran settle_n_to find v($settle_n) at=$&settle_to
let settle_changes = vector(3)
let settle_changes[0] = abs(settle_p_to - settle_p_from)
let settle_changes[1] = abs(settle_n_to - settle_n_from)
let settle_changes[2] = abs((settle_p_to - settle_n_to) - (settle_p_from - settle_n_from))
let settle_readings = vector(4)
let settle_readings[0] = settle_p_from
let settle_readings[1] = settle_p_to
let settle_readings[2] = settle_n_from
let settle_readings[3] = settle_n_to
let settle_read = vecmax(abs(settle_readings)) lt 1e2
let settle_last = time[length(time) - 1]
if settle_read and (settle_last ge settle_to)
  let settle_uv = 1e6*vecmax(settle_changes)
  echo "$settle_name = $&settle_uv"
end
.endc
