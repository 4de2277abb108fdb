# The LO outputs stay straight from their flops, so buffer_ports and the repairs
# leave those nets alone
set_dont_touch [get_nets {lo_i lo_ib lo_q lo_qb}]
