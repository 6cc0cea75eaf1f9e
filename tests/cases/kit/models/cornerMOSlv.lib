* a kit stub for the noise command tests
