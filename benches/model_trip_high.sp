wur single-bit trip run at -40 dBm

.param pin_dbm=-40
.include $ROOT/benches/model_trip.inc

.end
