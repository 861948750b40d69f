wur single-bit trip run at -46 dBm

.param pin_dbm=-46
.include $ROOT/benches/model_trip.inc

.end
