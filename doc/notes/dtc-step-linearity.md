# DTC: step growth across the code

The first cut had no fixed load at x, a 12 um pull-down and about 270 ohm. Its step grew from 3.80 ps at
DT = 0 to 4.30 ps at DT = 14 (DNL 0.34 ps). The delay added by one unit fell from 5.0 ps with no unit on to
3.5 ps with all 32 on, because the curve of delay against load bends at light load, where the drive edge
is not yet short against the RC edge. The symmetric code (17 + DT units against 15 − DT) cancels only the
even-order part of that bend. A fixed 4 x 4 um MIM (34 fF) at x now keeps the lightest load off the bend,
and the pull-down is 40 um. The worst step error is 0.06 ps and the DNL 0.06 ps at tt and 27 °C, and the DNL
stays at or below 0.17 ps at ss and ff at both temperatures.
