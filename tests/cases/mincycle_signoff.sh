#!/bin/sh
# Stands in for signoff sim in the search's own test: a FAST bench passes from 6 ns, a LOW bench from 13 ns, and the
# LOW run at 12 ns crashes.
bench=$3
corner=$5
period=$(echo "$bench" | sed -e 's/.*_t//' -e 's/p/./')
case $bench in
  pattern_fast_*) pass=$(awk -v p="$period" 'BEGIN { print (p >= 6) }') ;;
  pattern_low_t12) echo "$bench $corner: ngspice: ERROR: fatal error in ngspice, exit(1)"; exit 1 ;;
  *) pass=$(awk -v p="$period" 'BEGIN { print (p >= 13) }') ;;
esac
if [ "$pass" = 1 ]; then ok=512; else ok=487; fi
echo "$bench $corner: bits_ok=$ok, bits_total=512, q_still_rel=0.002"
echo "Not a sign-off. Configured netlists; runs in $9/spec"
