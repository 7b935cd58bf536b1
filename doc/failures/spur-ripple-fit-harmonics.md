# Spur measurement: straight-line drift fit read the ripple low

On a one-cycle record, the fundamental fitted together with a straight-line drift read 7.9 uV (mean of five cycles) where the ripple averaged over the same five cycles was 19.5 uV (tt, N = 18, skew 59 ps, schematic).
A ramp over one period is a sawtooth, whose series shares the sine harmonics of the pump pulse, so the fitted drift took part of the pulse and the fundamental with it; the error depends on where the pulse falls in the record.
The drift is now the straight line between the record's ends, each the mean over the nanosecond before it, which leaves any periodic ripple whole; single cycles then read 19.4 uV on average with 2 uV rms scatter from the free-running ring.
