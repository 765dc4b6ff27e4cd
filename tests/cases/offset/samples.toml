# Sample sets in mV, sample k at index k - 1 unless `samples` numbers them.

# Pt-black: sum -0.6 - 1.2 - 0.2 - 0.5 - 1.0 = -3.5, mean -3.5 / 5 = -0.7.
# Deviations 0.1, -0.5, 0.5, 0.2, -0.3, squares 0.01 + 0.25 + 0.25 + 0.04 + 0.09 = 0.64,
# sigma = sqrt(0.64 / (5 - 1)) = sqrt(0.16) = 0.4. Mean - 3 sigma = -0.7 - 1.2 = -1.9,
# mean + 3 sigma = -0.7 + 1.2 = 0.5. Least -1.2 (sample 2), greatest -0.2 (sample 3).
#
# gold: sum 0.9 - 0.1 + 1.3 - 0.7 + 0.1 = 1.5, mean 1.5 / 5 = 0.3.
# Deviations 0.6, -0.4, 1.0, -1.0, -0.2, squares 0.36 + 0.16 + 1.0 + 1.0 + 0.04 = 2.56,
# sigma = sqrt(2.56 / 4) = sqrt(0.64) = 0.8. Mean - 3 sigma = 0.3 - 2.4 = -2.1,
# mean + 3 sigma = 0.3 + 2.4 = 2.7. Least -0.7 (sample 4), greatest 1.3 (sample 3).
[worked]
pt = [-0.6, -1.2, -0.2, -0.5, -1.0]
au = [0.9, -0.1, 1.3, -0.7, 0.1]

# the worked set with sample 3 lost
[missing]
samples = [1, 2, 4, 5]
pt = [-0.6, -1.2, -0.5, -1.0]
au = [0.9, -0.1, -0.7, 0.1]

# Three samples m - 1, m, m + 1 have mean m and sigma sqrt((1 + 0 + 1) / (3 - 1)) = 1, so
# mean + 3 sigma = m + 3 and mean - 3 sigma = m - 3, against the rows' -5 to 5 mV.

# m = 2.001: mean + 3 sigma = 5.001, just over 5
[high_past]
pt = [1.001, 2.001, 3.001]

# m = 1.999: mean + 3 sigma = 4.999
[high_inside]
pt = [0.999, 1.999, 2.999]

# m = -2.001: mean - 3 sigma = -5.001, just under -5
[low_past]
pt = [-3.001, -2.001, -1.001]

# m = -1.999: mean - 3 sigma = -4.999
[low_inside]
pt = [-2.999, -1.999, -0.999]

# two unequal samples, in either order
[rising]
pt = [0.1, 0.3]

[falling]
pt = [0.3, 0.1]
