#!/usr/bin/env bash
# =============================================================================
# signoff.sh    Sign-off of each configuration, verdict lines last
# =============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

if [ $# -eq 0 ]; then
    echo "usage: tools/signoff.sh signoff/NAME.toml ..." >&2
    exit 2
fi

mkdir -p build/logs
verdicts=()
status=0
for config in "$@"; do
    log=build/logs/signoff-$(basename "$config" .toml).log
    signoff run "$config" 2>&1 | tee "$log"
    code=${PIPESTATUS[0]}

    # A run that ends without a verdict line failed, whatever its exit code
    verdict=$(tail -n 1 "$log")
    if [[ "$verdict" != SIGNOFF\ * ]]; then
        verdict="$config: no verdict line from signoff run (exit code $code), log in $log"
        code=1
    fi
    [ "$code" -eq 0 ] || status=1
    verdicts+=("$verdict")
done

echo "== signoff/pending"
if [ -f signoff/pending ]; then
    grep -vE '^[[:space:]]*(#|$)' signoff/pending || echo "(no rows)"
else
    echo "signoff/pending not found"
    status=1
fi
echo "== verdicts"
printf '%s\n' "${verdicts[@]}"
exit $status
