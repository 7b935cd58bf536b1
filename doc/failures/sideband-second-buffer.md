# Sideband: the bench's second buffer raises the reading

Giving the sideband bench's second output_buffer (the clean one that measures buffer_ps_per_v) an enable net of its own through 1 kohm left the reading unchanged: −42.878 against −42.891 dBc at tt and −34.789 against −34.785 dBc at ss, 1.71 V, −40 °C (schematic, `signoff sim` of 3e95b51 and 1725ff1).
The reading still carries the second buffer. At the slow, cold crossing a scratch copy of the bench without it reads −36.83 dBc on the circuits of 1725ff1 and −38.27 dBc on those of ecefac7, where the bench reads −35.90 dBc, and the same copy with the buffer in place but its inputs held at DC also reads −38.27 dBc. Its supplies are ideal sources and its enable is its own, so the 2.0 to 2.4 dB likely come through the transient's shared time steps, which its 30 ps edges at 900.0 MHz set while f0 lies at 903.0 MHz, and not through a circuit node.
The bench keeps the separate enable net. Measuring buffer_ps_per_v in a deck of its own, which the bench runner allows, would leave the judged run with the IP's circuit alone; that change is not made here.
