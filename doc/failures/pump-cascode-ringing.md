# Regulated cascodes oscillated in transient

The DC sweep was clean, but the overlap bench showed an erratic offset of ±300 ps a period.

**Cause.** The large OTA input devices put a slow pole on the tail node, and the regulation loops rang.

**Fix.** 100 fF compensation at each OTA output, 1 µm input devices and four times the tail current. The overlap bench is the test that catches it.
