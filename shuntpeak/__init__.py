"""shuntpeak: an impulse-radio UWB receive front end on IHP SG13G2 (1.2 V CMOS)."""
