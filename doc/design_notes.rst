Design notes
============

Each entry records a design failure met while building the receiver, its cause and the fix.

