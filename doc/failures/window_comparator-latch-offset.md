# Window comparator: latch offset dominated the mismatch

Six mismatch seeds gave offsets up to 7 mV (3.7 mV rms) with one preamplifier stage, and a larger input pair did not help.
The preamplifier gain of about 11 left most of the minimum-size strong-arm latch offset at the input.
A second preamplifier stage was added and the input pair is now regular-threshold, giving 1.1 mV rms over twelve comparator samples and a tenth of the kickback.
