=======================
Design failure notes
=======================

Each note gives a failure met during design, its cause and its fix. Benches named with _dev_
(for example tx_dev_ac) are block benches that were run while a block was sized, with ideal
control sources and 50 ohm ports. They are not kept in the repository, so their figures are
schematic figures of the block alone and are not reproduced by CI. The figures of the whole IP
come from the benches in benches/ under `signoff run`.
