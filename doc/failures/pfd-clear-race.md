# PFD clear cut a late reference

Clearing the latches straight from sel raced the data path, so a reference 40 ps late but still inside the window was lost.

**Fix.** The reset gate is NOT(both AND en AND (sel OR sel_late)), which asserts the clear late and releases it at once, and the input gates use a delayed sel.
