# Model bench: filter fit missed the loop's VCTRL node by 7%

With the pump, vco, comparators and ladder buffer on VCTRL, the series-RC fit missed the admittance by up to 6.8% between 10 and 100 MHz at tt.
The blocks on VCTRL add 0.28 pF, which is simply part of C2, and above a few MHz a negative conductance (-2.8 uS at 10 MHz), which no series RC can follow.
The fit now spans 10 kHz to 10 MHz, the loop's band, where it holds within 3%; C2 as the loop sees it is 18% above the filter's own.
