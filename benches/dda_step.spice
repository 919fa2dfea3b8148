DDA output after a write to the gain input

.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

.control
set num_threads=1
op
print v(out) v(xdut.x) v(xdut.y)

* Switch to 46 dB at 100 us and back to 40 dB at 300 us, with 1 ns edges
tran 10n 500u 0 50n
let away = abs(v(out) - v(mid))
meas tran low_v min v(out) from=100u to=300u
meas tran high_v max v(out) from=300u to=500u
meas tran settle_up_s when away=@SETTLE_V@ fall=last from=100u to=300u
meas tran settle_down_s when away=@SETTLE_V@ fall=last from=300u to=500u
meas tran rest_up_v find away at=299u
meas tran rest_down_v find away at=499u
print low_v high_v settle_up_s settle_down_s rest_up_v rest_down_v
.endc

.end
