# Test case runner, sourced by the test scripts
passed=0
failed=0

# run one case and count it
run_case() {
    name=$1
    shift
    echo "== $name"
    started=$(date +%s)
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed in $(( $(date +%s) - started )) s"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED in $(( $(date +%s) - started )) s"
    fi
}
