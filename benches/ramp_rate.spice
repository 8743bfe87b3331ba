* ramp rate in points per second, slower at low photocurrent where the photoreceptor lags
.param rate = {2000 * min(5, sqrt(iph / 10p))}
