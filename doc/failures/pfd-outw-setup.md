# Window flag stuck high

**Cause.** The window flip-flop's 1-fin forward path missed its setup time.

**Fix.** A 2-fin forward path against 1-fin keepers.
