Design failures
===============

Each failure met while building the slice is kept here with its cause and its
fix.
