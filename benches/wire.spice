* ============================================================================
* wire.spice    bench model of one tungsten hot wire
* ============================================================================

* R = R0 (1 + alpha (T_wire - 27 C)), with the ambient taken from the
* simulation temperature and the wire's own I2R fed back into its rise.
* The rise node carries kelvin as volts and watts as amperes.
.subckt hot_wire top bottom
.param r0          = 110
.param alpha       = 0.004
.param rth         = 10k
.param f_drive     = {13.3344e6 / 1440}
.param f_pole      = {f_drive / tan(thermal_phase * 3.14159265358979 / 180)}
.param cth         = {1 / (2 * 3.14159265358979 * f_pole * rth)}

* The rise is limited inside the resistance, so that the operating point in
* power-down, where no current flows, cannot settle on a negative resistance.

* electrical
Bwire   top  bottom  I = V(top, bottom) / (r0 * (1 + alpha * (temper + max(min(V(rise), 500), -50) - 27)))

* thermal
Bheat   0    rise    I = V(top, bottom) * V(top, bottom) / (r0 * (1 + alpha * (temper + max(min(V(rise), 500), -50) - 27)))
Rth     rise 0       {rth}
Cth     rise 0       {cth}
.ends hot_wire
