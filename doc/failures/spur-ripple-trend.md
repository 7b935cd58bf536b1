# Spur measurement: ripple read 13% low

Removing a straight-line trend before taking the reference fundamental of a two-cycle record returned 4.36 uV for a 5 uV test ripple.
Over two cycles a cosine is not orthogonal to a ramp, so the separate trend fit took part of the ripple with it.
The trend and the fundamental are now fitted together by least squares, and the known-ripple test holds within 1%.
