# Loop filter: tap pass gate added 1 kOhm to R

With 10 um PMOS and 5 um NMOS in the tap pass gates, setting 3 measured 15.8 kOhm against 15 kOhm at tt, and the pass gate alone was about 1 kOhm.
VCTRL sits near 0.64 VDD, where the NMOS half barely conducts and the PMOS half carries the current with little overdrive.
The pass gates were doubled to 20 um and 10 um, and the first chain segment was shortened by the remaining 0.5 kOhm, which gives 24.0, 20.0, 17.0 and 15.0 kOhm at tt.
