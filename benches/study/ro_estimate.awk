# usage: awk [-v cells="n_cascode ..."] [-v compare=1] -f benches/study/ro_estimate.awk OP_LINES [SIM_LINES]

function miss(name, why) { print "MISS " name ": " why; misses++ }

# figure: one printed value, exactly once and a plain number
function fig(name) {
    if (!(name in count)) { miss(name, "not printed"); return "" }
    if (count[name] > 1) { miss(name, "printed " count[name] " times"); return "" }
    if (value[name] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) {
        miss(name, "not a number: '" value[name] "'"); return ""
    }
    return value[name] + 0
}

# positive: a conductance or current that must be above zero
function positive(name,    v) {
    v = fig(name)
    if (v == "") return ""
    if (v <= 0) { miss(name, "must be above zero, got " value[name]); return "" }
    return v
}

# device figures in SI units into gm[], gmb[], gds[], id[] by role; 0 when one is missing
function device(cell, role,    p, a, b, c, d) {
    p = cell "_" role
    a = positive(p "_gm_us"); b = fig(p "_gmb_us"); c = positive(p "_gds_ns"); d = positive(p "_id_ua")
    if (a == "" || b == "" || c == "" || d == "") return 0
    if (b < 0) { miss(p "_gmb_us", "must not be negative, got " value[p "_gmb_us"]); return 0 }
    gm[role] = a * 1e-6; gmb[role] = b * 1e-6; gds[role] = c * 1e-9; id[role] = d * 1e-6
    return 1
}

function put(name, v) { printf "%s = %.6g\n", name, v; out[name] = v }

# against: percent error of estimate E against the simulated S
function against(name, e, s) { put(name, (e / s - 1) * 100) }

BEGIN {
    if (cells == "") cells = "n_basic n_cascode n_wilson p_basic p_cascode p_wilson"
    ncell = split(cells, cell, " ")
}

# OP LINES
# A deck that missed anything gives no estimate.
/^MISS / { miss("deck", substr($0, 6)); next }
/^result = fail/ { miss("deck", "result = fail"); next }
/^[a-z0-9_]+ = / {
    count[$1]++; value[$1] = $3
    if (NF != 3) value[$1] = $0
    next
}

# SIM LINES
# "mirror_n_cascode tt: ratio_err_pct=0.011419, unit_err_pct=0.011419, rout_mohm=10454"
/^mirror_[np]_[a-z]+ tt: / {
    c = substr($1, 8)
    sims[c]++
    line = $0; sub(/^[^:]*: /, "", line)
    n = split(line, part, /, */)
    for (i = 1; i <= n; i++) {
        split(part[i], kv, "=")
        sim[c, kv[1]] = kv[2]
    }
    next
}

END {
    for (i = 1; i <= ncell; i++) {
        c = cell[i]
        if (c !~ /^[np]_(basic|cascode|wilson)$/) { miss(c, "not one of the six cells"); continue }
        style = substr(c, 3)
        delete gm; delete gmb; delete gds; delete id
        ok = device(c, "q1") && device(c, "q2")
        if (style != "basic") ok = device(c, "q3") && device(c, "q4") && ok
        vin = fig(c "_vin_v"); vout = fig(c "_vout_v"); tangent = positive(c "_rout_tangent_mohm")
        if (!ok || vin == "" || vout == "" || tangent == "") { miss(c, "estimates not computed"); continue }
        r1 = 1 / gds["q1"]; r2 = 1 / gds["q2"]

        # BASIC: rout = r_ds2, Eq. 2.2 on the diode's gm
        if (style == "basic") {
            rout = r2
            put(c "_rout_ro_mohm", rout / 1e6)
            put(c "_err_eq22_pct", gds["q2"] / gm["q1"] * 100)
        }

        # CASCODE: Eq. 3.7 without and with gmb, Eq. 2.6 on out1's unit
        if (style == "cascode") {
            r4 = 1 / gds["q4"]
            put(c "_rout_gmroro_mohm", r4 * r2 * gm["q4"] / 1e6)
            rout = r4 * (1 + r2 * (gm["q4"] + gmb["q4"] + gds["q4"]))
            put(c "_rout_gmb_mohm", rout / 1e6)
            put(c "_err_eq26_pct", 2 / (gm["q2"] * r2) ^ 2 * 100)
        }

        # IMPROVED WILSON
        # Eq. 3.9 as printed takes r_in = r_ds1. The bench's iin is ideal (r_in infinite), which
        # gives twice that. The full form adds gmb and the unequal gm of the upper and unit devices.
        if (style == "wilson") {
            r4 = 1 / gds["q4"]
            put(c "_rout_eq39_mohm", r4 * gm["q1"] * r1 / 2 / 1e6)
            put(c "_rout_gmroro_mohm", r4 * gm["q1"] * r1 / 1e6)
            loop = gm["q1"] * r1 * (gm["q3"] + gmb["q3"] + gds["q3"]) / (gm["q3"] + gds["q3"])
            rout = r4 * (1 + (gm["q4"] * (1 + loop) + gmb["q4"] + gds["q4"]) / (gm["q2"] + gds["q2"]))
            put(c "_rout_gmb_mohm", rout / 1e6)
        }

        # out1 against the diode branch's drain, each from the rail, over rout at out1's end
        put(c "_err_vds_pct", (vout - vin) / (rout * id["q1"]) * 100)
        if (style == "basic")
            put(c "_err_vds_mean_pct", (vout - vin) * (gds["q1"] + gds["q2"]) / 2 / id["q1"] * 100)

        # against the deck's own slope of out1 at VDD/2
        against(c "_rout_" (style == "basic" ? "ro" : "gmb") "_vs_tangent_pct", rout / 1e6, tangent)

        # AGAINST THE SIGN-OFF SIMULATION
        # With compare=1 every cell needs exactly one tt line from signoff sim.
        if (compare) {
            if (sims[c] != 1) { miss(c "_sim", (sims[c] + 0) " tt lines from signoff sim, want 1"); continue }
            srout = sim[c, "rout_mohm"]; sunit = sim[c, "unit_err_pct"]
            num = "^[-+]?([0-9]+\\.?[0-9]*|\\.[0-9]+)([eE][-+]?[0-9]+)?$"
            if (srout !~ num || sunit !~ num || srout + 0 <= 0) {
                miss(c "_sim", "rout_mohm or unit_err_pct missing or garbled"); continue
            }
            if (sunit + 0 == 0) { miss(c "_sim", "unit_err_pct is zero, no error in percent of it"); continue }
            against(c "_err_vds_vs_sim_pct", out[c "_err_vds_pct"], sunit)
            if (style == "basic") {
                against(c "_err_eq22_vs_sim_pct", out[c "_err_eq22_pct"], sunit)
                against(c "_err_vds_mean_vs_sim_pct", out[c "_err_vds_mean_pct"], sunit)
                against(c "_rout_ro_vs_sim_pct", out[c "_rout_ro_mohm"], srout)
            } else {
                if (style == "cascode") against(c "_err_eq26_vs_sim_pct", out[c "_err_eq26_pct"], sunit)
                if (style == "wilson") against(c "_rout_eq39_vs_sim_pct", out[c "_rout_eq39_mohm"], srout)
                against(c "_rout_gmroro_vs_sim_pct", out[c "_rout_gmroro_mohm"], srout)
                against(c "_rout_gmb_vs_sim_pct", out[c "_rout_gmb_mohm"], srout)
            }
        }
    }
    if (misses) { print "result = fail"; exit 1 }
}
