# ENG front end design targets

# Signal band
# The pair is sized at every corner of the limits files.
set spec(band_low_hz) 300
set spec(band_high_hz) 5000

# Input pair
# The tail current is taken as 5 uA at every corner. The beta multiplier gives
# more at 85 C, so the noise share is met with margin there.
set spec(pair.device) pfet_01v8
set spec(pair.tail_ua) 5.0
set spec(pair.noise_uv2) 10.2
set spec(pair.ic_max) 0.1
set spec(pair.vsd_v) 0.9
set spec(pair.finger_w_um) 6
set spec(pair.l_min_um) 1
set spec(pair.max_rows) 8

# The pair's own offset adds to the 3 mV electrode offset that the THD
# target allows, so it is held to 1 mV at 3 sigma.
set spec(pair.offset_3sigma_mv) 1.0
