# =============================================================================
# xschemrc : xschem set-up for the Padra cells and benches
# =============================================================================

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Cells are netlisted as LVS sees them, without the symbols' estimated
# junction and contact parasitics, because the sign-off simulates that netlist
# and CACE reads this file when it netlists a cell. Bench decks turn it off.
set lvs_netlist 1
