source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
