# vco bench at ss_hot on the extracted core

The first `vco` run at ss_hot on the extracted core reached its 30-minute limit. Its band table deck on
KLU lost the operating point of its 79th transient after about 13 minutes of gmin and source stepping
(in the bias block's `xqa`), and the whole deck then ran again on the default solver. Each transient's
operating point starts from the state that the one before left, and the same point converged in 2 s on
either solver when run alone.

Fix: the next try of a deck takes only the runs that the failed one left, and the bench's limit is 45
minutes.

The next run at ss_hot (CI run of commit ac90093) stopped in the code search: band 15 at code 16 was
still growing from 706 to 731 mV over the last two nanoseconds of its 4.5 ns run, against the bench's
3 % limit.

Fix: a run whose swing still moves at its end is run once more for twice as long.
