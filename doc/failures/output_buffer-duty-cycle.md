# Output buffer: duty cycle set by the first gate's trip point

With a NAND of osc and enable as the first VREG stage, clk_out was high for 62% of the cycle at every corner.
The NAND's two series LVT NMOS against one PMOS put its trip point well below VREG/2, and on the ring's 300 ps edges that shifted its rising and falling outputs by 100 ps in opposite directions.
The first stage is now a plain inverter sized for a trip point near VREG/2, and enable gates the second stage (a NOR with the inverted enable), which with a stronger pull-down predriver brings the duty cycle to 51 to 57% from 700 MHz to 1.2 GHz.
