# LOL clear lost after the reference returned

A write of one to LOL, made as soon as STATUS showed ref_lost clear again, left LOL set.

**Cause.** The LOL flag was set on every cycle in which the synchronised loss was high. That signal falls two cycles after the asynchronous loss that STATUS shows, and a set wins over a clear in the same cycle.

**Fix.** The loss sets LOL once, on the cycle in which the synchronised loss rises. The lol pin still follows the asynchronous loss, so it stays high from the loss until the flag takes over.
