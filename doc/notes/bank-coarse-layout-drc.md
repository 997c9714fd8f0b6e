# Coarse bank layout: two MIM rules that only Magic enforces

**Failure.** With the KLayout deck clean, Magic's full rules reported 252
"MiM cap spacing to via2 < 0.1um (capm.8 - via2.4)" at the plate tabs and
"MiM cap contact width < 0.32um" and "via4 spacing" where the met5 bars' via4
sat over the top plates' via3.

**Cause.** Magic reads a via2 cut as the cut grown by 0.04 um, so a cut 0.12 um
from capm is 0.08 um away in its rules; and a via4 on a MiM contact (via3 on
capm) is a stacked MiM contact, which Magic does not allow.

**Fix.** The via2 in each plate tab is 0.14 um from capm (the tab reaches 0.265
um past the plate, which still keeps 1.2 um to the next row's plate), and the
via4 under the TP and TN bars sit beside the tank-node met3 in the column gaps,
clear of the top plates. Both decks now report no errors.
