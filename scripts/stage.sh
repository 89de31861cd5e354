#!/usr/bin/env bash
set -u
stage=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage $stage: $(( $(date +%s) - start )) s (exit $status)"
exit $status
