"""Hand analysis and kit tables that predict the benches."""
