# Sourced by the study scripts under sizing/ that run ngspice by hand on one
# kit. Reads $kit and $PDK_ROOT (/opt/pdk unless set); sets $spiceinit (the kit's ngspice start file,
# which the scripts copy into their run folder) and $library (its model
# library), and defines section, which names a process corner (tt, ss, ff, sf,
# fs) as the library's section. Exits with 2 on a kit that is not on this
# machine. One thread a run.
: "${PDK_ROOT:=/opt/pdk}"
OMP_NUM_THREADS=1
export PDK_ROOT OMP_NUM_THREADS

case $kit in
    sky130A)
        spiceinit=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit
        library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
        section() { echo "$1"; }
        ;;
    ihp-sg13g2)
        spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
        library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
        section() { echo "mos_$1"; }
        ;;
    *)
        echo "$0: no kit $kit" >&2
        exit 2
        ;;
esac
