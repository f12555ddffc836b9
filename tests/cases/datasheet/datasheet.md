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

## Power

<!-- generated: power begin -->
<!-- generated: power end -->

## Power-down

<!-- generated: powerdown begin -->
<!-- generated: powerdown end -->

Hand-written text stays.
