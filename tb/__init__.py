"""cocotb benches of the controller."""
