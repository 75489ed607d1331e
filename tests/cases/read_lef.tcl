read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(KH_LP_LEF)

foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        puts "macro [$master getName] [$master getWidth] [$master getHeight] [[$master getSite] getName] [$master getType]"
        foreach mterm [$master getMTerms] {
            set count 0
            foreach mpin [$mterm getMPins] {
                incr count [llength [$mpin getGeometry]]
            }
            puts "pin [$mterm getName] [$mterm getIoType] [$mterm getSigType] [$mterm getShape] $count"
        }
        puts "obs [llength [$master getObstructions]]"
    }
}
