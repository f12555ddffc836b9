# test datasheet

## Corners

<!-- generated: corners begin -->
old corners
<!-- generated: corners end -->

## Mismatch

<!-- generated: mismatch begin -->
<!-- generated: mismatch end -->

## Model

<!-- generated: model begin -->
<!-- generated: model end -->

## Noise

<!-- generated: noise begin -->
<!-- generated: noise end -->

Hand-written text stays.
