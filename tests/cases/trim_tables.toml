# Tail imbalance I(TA) - I(TB) in uA against trim code; the least magnitude is the answer.
# The same table is also given with its codes in the reverse order.

[falling]
answer = 6
imbalance_ua = [61.0, 52.5, 44.8, 37.1, 27.9, 19.6, 3.2, -4.9, -13.0, -21.4, -29.9, -37.5, -45.0, -53.8, -61.2, -69.9]

[rising_with_close_pair]
answer = 10
imbalance_ua = [-83.0, -74.1, -66.2, -57.0, -49.9, -41.3, -33.0, -24.7, -16.1, -8.3, 0.9, -1.1, 16.0, 24.3, 33.1, 41.9]

[low_end]
answer = 0
imbalance_ua = [9.5, 17.0, 25.2, 33.9, 41.0, 49.8, 57.3, 66.0, 74.2, 81.9, 90.4, 98.1, 106.0, 114.8, 122.3, 130.2]
