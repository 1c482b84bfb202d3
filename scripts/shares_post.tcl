# V_REF spread shares
# Reads the devices' shares that benches/bgr_shares.sp printed ($SIGNOFF_DIR/run.log, or the file given)
# and prints each group's share of the V_REF spread, the root sum of squares of its devices'.
source [file join [file dirname [info script]] measure.tcl]
set groups {
    mirror   {xcore.xmma xcore.xmmb xcore.xmmr}
    cascode  {xcore.xmka xcore.xmkb xcore.xmkr}
    vbpc     {xcore.xmpc xcore.xmb xcore.xmd xcore.xmn1 xcore.xmn2}
    pair     {xea.xm1a xea.xm1b xea.xm2a xea.xm2b}
    load     {xea.xm3a xea.xm3b xea.xm4a xea.xm4b}
    loadcasc {xea.xm3c xea.xm4c}
    ampbias  {xea.xmt1 xea.xmbu xea.xmd1 xea.xmbn xea.xm5}
}
if {[catch {
    set log [::pd::run_log $argv]
    set raw [::pd::read_raw $log bgr_shares_raw:]
    set all 0.0
    set fig [dict create]
    dict for {group devices} $groups {
        set sq 0.0
        foreach d $devices { set sq [expr {$sq + [::pd::need_in $raw $d -50 50] ** 2}] }
        dict set fig share_${group}_pct [expr {sqrt($sq)}]
        set all [expr {$all + $sq}]
    }
    dict set fig share_mos_pct [expr {sqrt($all)}]
    ::pd::print_figures $fig
} msg]} {
    puts stderr "shares_post: $msg"
    exit 1
}
