"""RESIN: SKY130 analog layout primitives drawn with klayout.db."""
