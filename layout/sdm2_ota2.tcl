# ---------------------------------------------------------------------------
# sdm2_ota2.tcl -- layout of the second modulator OTA
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] sdm2_ota.tcl]

# group      w      l      m    devices of cells/sdm2_ota2.spice
ota::build sdm2_ota2 ota2 {
    source     10     1      -    {XMB1 XMT1 XMS1P XMS1N XMC1P XMC1N}
    cascode    20     0.4    -    {XMB2 XMT2 XMS2P XMS2N XMC2P XMC2N}
    bias       -      -      2    {XMB1 XMB2}
    tail       -      -      4    {XMT1 XMT2}
    output     -      -      4    {XMS1P XMS2P XMS1N XMS2N}
    cmfb_tail  -      -      1    {XMC1P XMC2P XMC1N XMC2N}
    string     0.5    24     1    {XRB1 XRB2 XRB3 XRB4}
    input      10     0.5    4    {XM1 XM2}
    load       4      2      4    {XM3 XM4}
    stage2     4      1      4    {XM5 XM6}
    zero       1      40     1    {XRZP XRZN}
    miller     25     25     1    {XCCP XCCN}
    cmfb       2      1      2    {XM7 XM8 XM9 XM10}
    diode      4      2      2    {XM11 XM12}
}
quit -noprompt
