# Spur bench: no balance at N = 10 in one mismatch sample

In CI's run of commit 15c9ab3 the spur bench gave up at tt mismatch sample 10: its N = 10 runs went 204, 220 and 206 ps in skew with −0.062, +0.053 and −0.062 fC, and the fifth run ended the search, so the row had no value for that sample.
The pump current came from secants over more than 40 ps, taken from zero skew, where the charge rises at about half the slope that it has near balance; each Newton step therefore overshot by about twice, back and forth across balance.
The deck now also takes the secant of two runs on either side of balance, whatever their spacing, and the ten samples then balance (worst −63.9 dBc at sample 10, `signoff sim` on commit c929a3f, schematic).
