* tx_path: the transmitter as the lane sees it

* The bench serializer's last inverter drives din directly, so the
* pre-driver inside tx_driver is the only buffering.
.subckt tx_path din en pad vdd vss
xdrv din en pad vdd vss tx_driver
.ends tx_path
