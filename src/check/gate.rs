// ============================================================================
// gate.rs    the specification's whole-path bound and the error against it
// ============================================================================

/// Whole-path bound of the three gated ways, percent of the simulated delay.
pub const BOUND: f64 = 10.0;

/// Error of a figure against its reference, percent of the reference.
pub fn error(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

pub fn within(value: f64, reference: f64, bound: f64) -> bool {
    error(value, reference).abs() <= bound
}
