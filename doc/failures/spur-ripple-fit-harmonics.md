# Spur measurement: straight-line drift fit read the ripple low

On one-cycle records, the fundamental fitted together with a straight-line drift read 7.9 uV on average over five cycles, where the five-cycle ripple was 19.7 uV (tt, N = 18, skew 59 ps, schematic, scratch run of the spur circuit).
A ramp over one period is a sawtooth, whose series shares the sine harmonics of the pump pulse, so the fitted drift took part of the pulse and its fundamental with it; the error depends on where the pulse falls in the record.
The drift is now the straight line between the record's ends, each the mean over the nanosecond before it, which leaves any periodic ripple whole; single cycles then read 19.4 uV on average with 2 uV rms scatter from the free-running ring.
