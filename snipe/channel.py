"""Channel codes: divider settings and pump trim for each N_frac."""

import math

REF_HZ = 200e6
PROGRAM = 7
# Detector gain of each trim code, 32 to 29 units: the pump bench's slope about the zero with the bias block's
# reference, the mean of its up and down slopes, 167.9, 192.0 and 207.7 uA at trim code 1 at slow, tt and fast,
# centred on that spread and scaled by each code's units
ICP_UA = (193.9, 187.8, 181.7, 175.7)
ICP_AT_29_UA = ICP_UA[0]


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
    # loop gain goes as Icp Kvco / N and Kvco as f^3, so the detector gain must fall as 1 / N_frac^2
    wanted = ICP_AT_29_UA * (29 / n_frac) ** 2
    trim = min(range(len(ICP_UA)), key=lambda code: abs(ICP_UA[code] - wanted))
    return dict(n=n, f=f, s=swallow, trim=trim, icp_ua=ICP_UA[trim], f_out_hz=n_frac * REF_HZ)
