library (asap7sc7p5t_excerpt) {
  time_unit : "1ps";
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    area : 0.37908;
  }
  cell ("DFFLQx4_ASAP7_75t_R") {
    area : 0.36450;
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
  }
  cell(TIEHIx1_ASAP7_75t_R) {
    area : 0.04374;
  }
}
