# Spur bench: detector threshold outside the coarse search

## Failure
In the clean-clone sign-off run the spur bench stopped at ss at both temperatures with "the coarse
step across the detector's threshold decided DDDDDDDDDDDDD, which does not bracket it".

## Cause
The coarse search stepped DIV over +-48 ps about REF. The five-bit DTC delays REFD more than the
four-bit one that the search was tried on, and the detector's threshold at ss -40 C sits at DIV
186.5 ps after REF at the sources, far outside that span.

## Fix
A wide stage of 64 ps steps over +-768 ps runs before the 8 ps and 1 ps stages. A `signoff sim` of
the spur bench at ss -40 C found the threshold at 186.5 ps with spans of 64, 8 and 1 ps.
