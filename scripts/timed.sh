#!/usr/bin/env bash
set -u
step=$1
shift
start=$(date +%s)
echo "== $step"
"$@"
status=$?
echo "== $step: $(( $(date +%s) - start )) s, exit $status"
exit $status
