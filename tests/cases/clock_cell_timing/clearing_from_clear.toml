# Setups and holds of S that clear an enable, in ns at the first grid point at tt, as the
# characteriser found them when it started each of these checks with the enable already clear.
# The stepped bench must refuse each of them.
[A0.setup]
rise = 0.0993
[A0.hold]
fall = -0.1390
[A1.setup]
fall = 0.1971
[A1.hold]
rise = -0.1885
