* ----------------------------------------------------------------------------
* image_filter.spice   board image trap between amplifier and balun
* ----------------------------------------------------------------------------
* Both arms null near 825 MHz. The series arm resonates near 915 MHz through
* its lower branch, and the shunt arm is open near 915 MHz. Coils of Q 30.

.subckt image_filter in out

* series arm
xlbypass  in    out   coil  l=3.9n  q=30
xlseries  in    mid   coil  l=9.0n  q=30
cseries   mid   out   2.85p

* shunt arm
cshunt    out   tank  1.4p
xltank    tank  0     coil  l=10n   q=30
ctank     tank  0     2.35p

.ends image_filter
