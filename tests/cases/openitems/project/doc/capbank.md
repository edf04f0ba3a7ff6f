# Capacitor bank

The bank of the test project.
