# pll_control: the reference watchdog tripped with the reference running

The first watchdog sampled a toggle that changes on every falling reference edge and tripped after 4 feedback cycles without a change; in a band search with the ring at 0.3 of its speed it tripped over and over, and the logic woke again and again between bands 4 and 5 without reaching cal_fail (logic bench, case calibration_fails_end_band).
Feedback out of lock can be slower than the toggle, and at about 25 MHz, or any period near a multiple of the toggle's 40 ns, its samples alias the toggle into a constant.
A handshake now crosses as well, whose request waits for each acknowledge so that no change is lost to a slow feedback; the short limit of 4 quiet cycles applies only in lock, where feedback runs at the reference rate, and 16 apply otherwise, and case watchdog_feedback_range holds feedback from 5 to 200 MHz with no trip.
