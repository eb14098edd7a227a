#!/usr/bin/awk -f
# input lines: SEED NAME = VALUE, or FAILED SEED
# rows file (-v rows=FILE): NAME min|max BOUND, one line for each row that bounds a figure
function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

# ROWS
# The worst sample is the least under a min row, the greatest under a max row, and the one
# nearest to either bound under both. Of several rows on one side the tightest counts.
BEGIN {
    if (runs !~ /^[1-9][0-9]*$/) { print "mc: no count of runs (-v runs=N)"; fatal = 1; exit 1 }
    if (rows == "") { print "mc: no rows file (-v rows=FILE)"; fatal = 1; exit 1 }
    while ((status = (getline line < rows)) > 0) {
        if (line ~ /^[ \t]*$/) continue
        if (split(line, field, " ") != 3 || field[2] !~ /^(min|max)$/ || !number(field[3])) {
            print "mc: " rows ": garbled row '" line "'"; fatal = 1; exit 1
        }
        k = field[1]; bound = field[3] + 0
        if (field[2] == "min" && (!(k in low) || bound > low[k])) low[k] = bound
        if (field[2] == "max" && (!(k in high) || bound < high[k])) high[k] = bound
        bounded[k] = 1
    }
    if (status < 0) { print "mc: cannot read the rows file " rows; fatal = 1; exit 1 }
}

# SAMPLES
$1 == "FAILED" { failed++; bad = bad " " $2; next }
NF == 4 && $3 == "=" && number($4) {
    k = $2; v = $4 + 0
    if (!(k in n)) { order[++names] = k; least[k] = greatest[k] = v; lseed[k] = gseed[k] = $1 }
    n[k]++; sum[k] += v; sq[k] += v * v
    if (v < least[k]) { least[k] = v; lseed[k] = $1 }
    if (v > greatest[k]) { greatest[k] = v; gseed[k] = $1 }
    if ((k in low) && (k in high)) {
        margin = v - low[k]
        if (high[k] - v < margin) margin = high[k] - v
        if (!(k in wmargin) || margin < wmargin[k]) { wmargin[k] = margin; wvalue[k] = v; wseed[k] = $1 }
    }
    next
}
{ garbled++ }

# FIGURES
END {
    if (fatal) exit 1
    status = 0
    if (failed) { printf "mc: %d of %d runs failed (seeds%s)\n", failed, runs, bad; status = 1 }
    if (garbled) { printf "mc: %d lines could not be read\n", garbled; status = 1 }
    if (!names) { print "mc: no figure was printed"; exit 1 }
    for (k in bounded) if (!(k in n)) { printf "mc: %s has a row, but no run printed it\n", k; status = 1 }
    for (i = 1; i <= names; i++) {
        k = order[i]
        if (n[k] != runs) { printf "mc: %s printed by %d of %d runs\n", k, n[k], runs; status = 1 }
        mean = sum[k] / n[k]
        var = n[k] > 1 ? (sq[k] - n[k] * mean * mean) / (n[k] - 1) : 0
        if (var < 0) var = 0
        line = sprintf("%s: runs %d, mean %.6g, sigma %.6g, least %.6g (seed %s), greatest %.6g (seed %s)",
                       k, n[k], mean, sqrt(var), least[k], lseed[k], greatest[k], gseed[k])
        if ((k in low) && (k in high))
            line = line sprintf(", worst %.6g (seed %s, min %.6g, max %.6g)", wvalue[k], wseed[k], low[k], high[k])
        else if (k in low)
            line = line sprintf(", worst %.6g (seed %s, min %.6g)", least[k], lseed[k], low[k])
        else if (k in high)
            line = line sprintf(", worst %.6g (seed %s, max %.6g)", greatest[k], gseed[k], high[k])
        print line
    }
    exit status
}
