Design failures
===============

No design failure has been recorded yet. The first-cut blocks are still being sized.
