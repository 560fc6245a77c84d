# Runs the script named in MAGIC_SCRIPT inside Magic and exits non-zero on any error.
if {[catch {source $env(MAGIC_SCRIPT)} message]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
exit 0
