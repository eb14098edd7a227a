#!/usr/bin/awk -f
# input lines: SEED NAME = VALUE, or FAILED SEED
function abs(x) { return x < 0 ? -x : x }
$1 == "FAILED" { failed++; bad = bad " " $2; next }
NF == 4 && $3 == "=" && $4 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
    name = $2; v = $4 + 0
    if (!(name in n)) { order[++names] = name; worst[name] = v; wseed[name] = $1 }
    n[name]++; sum[name] += v; sq[name] += v * v
    if (abs(v) > abs(worst[name])) { worst[name] = v; wseed[name] = $1 }
    next
}
{ garbled++ }
END {
    status = 0
    if (failed) { printf "mc: %d of %d runs failed (seeds%s)\n", failed, runs, bad; status = 1 }
    if (garbled) { printf "mc: %d lines could not be read\n", garbled; status = 1 }
    if (!names) { print "mc: no figure was printed"; exit 1 }
    for (i = 1; i <= names; i++) {
        k = order[i]
        if (n[k] != runs) { printf "mc: %s printed by %d of %d runs\n", k, n[k], runs; status = 1 }
        mean = sum[k] / n[k]
        var = n[k] > 1 ? (sq[k] - n[k] * mean * mean) / (n[k] - 1) : 0
        if (var < 0) var = 0
        printf "%s: runs %d, mean %.6g, sigma %.6g, worst %.6g (seed %s)\n", k, n[k], mean, sqrt(var), worst[k], wseed[k]
    }
    exit status
}
