# Sleep bench: the worst of five read as their sum

Seen: the first sleep run at ff_hot printed idd_ua = 2.34 while its five averages were each about
-0.47 uA (i(vdd) is negative when current is drawn).
Cause: the worst was taken with `vecmin` of a vector made by `compose ... values`, which in that deck
returned the sum of the five, not the least.
Fix: the worst is picked by explicit comparisons in the deck's control block (a scratch deck with
five unequal values, the largest in the fifth place, picked 0.49).
