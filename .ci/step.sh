# =============================================================================
# step.sh    One timed CI step that keeps its exit status
# =============================================================================

step() {
    local name=$1
    local start=$SECONDS
    local code=0
    shift
    echo "== $name"
    "$@" || code=$?
    echo "== $name took $((SECONDS - start)) s"
    return $code
}
