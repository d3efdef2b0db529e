# Limits file cut short inside a table
[[spec]]
name = "pcell_first_pass
