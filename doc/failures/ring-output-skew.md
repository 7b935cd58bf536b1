# Ring: osc_b switched well ahead of osc

With osc taken through two inverters and osc_b through one, osc_b crossed 131 ps before osc at tt and the low window threshold, 47 degrees at 1 GHz.
The first, small inverter of the osc path had no counterpart in the osc_b path.
The osc_b path drives through an always-on transmission gate that matches the first osc stage, and that stage was enlarged, which leaves at most 98 ps of skew (about 6 degrees) over the bands and corners.
