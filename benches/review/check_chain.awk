# Chain results against the second simulation

/^temp = / { temp = $3; count++ }
/^[a-z_]+ = / {
    if ($3 !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) { print "check: cannot read " $0; garbled = 1 }
    value[temp, $1] = $3 + 0
}
END {
    if (count == 0) { print "check: no result in the log"; exit 1 }
    if (garbled) exit 1
    bad = 0
    for (key in value) {
        split(key, part, SUBSEP)
        seen[part[1]] = 1
    }
    for (t in seen) {
        fault = 0
        needed = "voh vol tplh_ps voh_dc vol_dc tplh_hand_ps fall_sense rise_sense"
        n = split(needed, names, " ")
        for (i = 1; i <= n; i++) {
            if (!((t, names[i]) in value)) { print "check: " names[i] " missing at " t " C"; fault = 1 }
        }
        if (fault) { bad = 1; continue }
        voh = value[t, "voh"]; voh_dc = value[t, "voh_dc"]
        vol = value[t, "vol"]; vol_dc = value[t, "vol_dc"]
        ratio = value[t, "tplh_hand_ps"] / value[t, "tplh_ps"]
        if (voh < 0.9 * voh_dc || voh > 1.1 * voh_dc) { print "check: VOH " voh " is not the DC level " voh_dc " at " t " C"; fault = 1 }
        if (vol < vol_dc - 0.01 || vol > vol_dc + 0.01) { print "check: VOL " vol " is not the DC level " vol_dc " at " t " C"; fault = 1 }
        if (value[t, "fall_sense"] >= 0 || value[t, "rise_sense"] <= 0) { print "check: an output edge runs the wrong way at " t " C"; fault = 1 }
        if (ratio < 1.0 || ratio > 2.2) { print "check: hand tpLH over simulated tpLH is " ratio " at " t " C, outside 1.0 to 2.2"; fault = 1 }
        if (fault) { bad = 1; continue }
        printf "check: %s C levels agree with DC, edges run the right way, hand tpLH / tpLH = %.2f\n", t, ratio
    }
    exit bad
}
