"""Channel codes: divider settings and pump trim for each N_frac."""

import math

REF_HZ = 200e6
PROGRAM = 7
# Detector gain of each trim code, 32 to 29 units: the pump bench's slope about the zero with the bias block's
# reference, the mean of its up and down slopes, 167.9, 192.0 and 207.7 uA at trim code 1 at slow, tt and fast,
# centred on that spread and scaled by each code's units
ICP_UA = (193.9, 187.8, 181.7, 175.7)
# The loop gain goes as Icp Kvco / N. Kvco does not grow as f^3 over the bands, as a tank with one varactor would
# give: at equal vctrl it falls from the lowest channel's band to the highest channel's (500, 492 and 471 MHz/V on
# bands 5, 6 and 7 at slow near 0.64 V, 443, 429 and 408 on bands 1, 2 and 3 at fast near 0.61 V, model bench),
# so Kvco / N falls by about 10 % over the channels, and the trim raises the detector gain with the channel by the
# same share: code 3 (29 units) on 29.000 and 29.125, code 0 (32 units) on 30.250. The steps are the sequencer's.
TRIM_STEPS = (2, 6, 10)  # eighths above 29.000 at which the code falls by one


class ChannelError(ValueError):
    pass


def channels():
    """The eleven channels, N_frac = 29.000 to 30.250 in eighths."""
    return [29 + k / 8 for k in range(11)]


def codes(n_frac):
    """N, F, swallow S and pump trim code of one channel."""
    eighths = n_frac * 8
    if not math.isfinite(eighths) or abs(eighths - round(eighths)) > 1e-9:
        raise ChannelError(f"N_frac {n_frac} is not a whole number of eighths")
    n = int(round(eighths)) // 8
    f = int(round(eighths)) % 8
    if n not in (29, 30) or (n == 30 and f > 2):
        raise ChannelError(f"N_frac {n_frac} lies outside 29.000 to 30.250")
    swallow = n - 4 * PROGRAM
    above = int(round(eighths)) - 29 * 8
    trim = len(ICP_UA) - 1 - sum(above >= step for step in TRIM_STEPS)
    return dict(n=n, f=f, s=swallow, trim=trim, icp_ua=ICP_UA[trim], f_out_hz=n_frac * REF_HZ)
