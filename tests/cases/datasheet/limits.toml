# Corners and rows of the datasheet reader tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85

[[spec]]
name = "tx_insertion_loss"
figure = "sparams.tx_il_db"
max = 1.8
unit = "dB"
about = "TX-mode insertion loss, TX to ANT, at 2.44 GHz"

[[spec]]
name = "rx_isolation_stretch"
figure = "sparams.rx_iso_db"
min = 30
unit = "dB"
stretch = true
about = "TX-to-RX isolation in RX mode"

[[spec]]
name = "static_current"
figure = "powerup.idd_ua"
max = 1.0
unit = "uA"
corners = ["tt"]
reason = "typical corner only"
about = "static current from both supplies together"

[[spec]]
name = "model_agreement"
figure = "model.tx_il_err_db"
max = 0.3
unit = "dB"
about = "model against transistors"

[[spec]]
name = "tx_p1db"
figure = "compression.p1db_dbm"
min = 21
unit = "dBm"
about = "TX-mode input 1 dB compression point"
