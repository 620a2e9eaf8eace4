# Inline comments on device lines

## Symptom

A test deck with one g5v0d10v5 NMOS (w=10, l=0.5) and the text `* l=5 w=1` after the device parameters gave a drain current of 0.39 uA instead of 81 uA in ngspice 45.

## Cause

ngspice treats `*` as a comment only in the first column. Later on a line, the words after it are read as more instance parameters, so `l=5 w=1` replaced the drawn size without any warning.

## Fix

Every device comment in `spice/` starts with `$`, which ngspice strips as an end-of-line comment. The same deck with `$ l=5 w=1` or `; l=5 w=1` gave the drawn 81 uA. When you add a size comment to a device line, use `$` and never `*`.
