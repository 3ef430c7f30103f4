# Mikaso

A 10-bit, 100 kS/s time-domain SAR ADC hard macro on IHP SG13G2 (figures to be filled in from
the sign-off run).
